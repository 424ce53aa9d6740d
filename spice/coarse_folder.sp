.subckt coarse_folder A1 B1 A2 B2 DA DB OUTP OUTN VCC VSS NB

* STAGES
* stage 1 pulls OUTN once A1 passes B1, stage 2 pulls OUTP once A2 passes B2,
* so OUTP - OUTN is positive between the two thresholds
XS1 A1 B1 OUTN OUTP VCC VSS NB coarse_folder_stage
XS2 A2 B2 OUTP OUTN VCC VSS NB coarse_folder_stage
* dummy held on by DA above DB, so the two-pair folder swings about zero
XSX DA DB OUTP OUTN VCC VSS NB coarse_folder_stage

* LOADS
* 600 ohm x 0.4 mA gives +-0.24 V, the fine folders' swing, at half their tail current
XLP VCC OUTP VSS rppd w=2u l=4.39u
XLN VCC OUTN VSS rppd w=2u l=4.39u

* wire loads
CWP OUTP VSS 15f                               ; route to the coarse comparator
CWN OUTN VSS 15f
.ends coarse_folder

* one coarse threshold, the fine stage at half current and twice the resistance
.subckt coarse_folder_stage INA INB OUTA OUTB VCC VSS NB

* preamp
XQ1 PA INA EA VSS npn13G2 Nx=1               ; 0.1 mA a side, 96 GHz in the fT table; its 4 LSB offset budget needs no more
XQ2 PB INB EB VSS npn13G2 Nx=1
XREA EA TPRE VSS rppd w=2u l=0.894u             ; 150 ohm a side: steered fully 6 LSB out, since only the sign is used
XREB EB TPRE VSS rppd w=2u l=0.894u
XS1 TPRE NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XRS VCC PT VSS rppd w=2u l=34.7u              ; 4.5 k, the fine stage's 0.9 V drop
XRA PT PA VSS rppd w=2u l=7.5u                ; 1 k, +-0.2 V
XRB PT PB VSS rppd w=2u l=7.5u

* folding pair
* not degenerated: a degeneration drop would lift the off device's VCE past 1.5 V at fast_hot
XQ3 OUTA PB TFOLD VSS npn13G2 Nx=1            ; 0.2 mA a side, 154 GHz in the fT table
XQ4 OUTB PA TFOLD VSS npn13G2 Nx=1
XS2 TFOLD NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* wire loads
CWA PA VSS 5f
CWB PB VSS 5f
.ends coarse_folder_stage
