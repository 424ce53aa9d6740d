.subckt fold_core TAPP0 TAPP1 TAPP2 TAPP3 TAPP4 TAPP5 TAPP6 TAPP7 TAPP8 TAPP9 TAPP10 TAPP11 TAPP12 TAPP13 TAPP14 TAPP15 TAPP16 TAPP17 TAPP18
+ TAPN0 TAPN1 TAPN2 TAPN3 TAPN4 TAPN5 TAPN6 TAPN7 TAPN8 TAPN9 TAPN10 TAPN11 TAPN12 TAPN13 TAPN14 TAPN15 TAPN16 TAPN17 TAPN18
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 M16 M17 M18 M19 M20 M21 M22 M23 M24 M25 M26 M27 M28 M29 M30 M31
+ VCC VSS NB

* FOLDER F0, PAIRS AT X = 0 16 32 48 64
* pair at x = 4i compares tap i + 1 of the positive string with tap 17 - i of the negative one
XF0A TAPP1 TAPN17 M0 M16 VCC VSS NB fold_core_stage
XF0B TAPP5 TAPN13 M16 M0 VCC VSS NB fold_core_stage
XF0C TAPP9 TAPN9 M0 M16 VCC VSS NB fold_core_stage
XF0D TAPP13 TAPN5 M16 M0 VCC VSS NB fold_core_stage
XF0E TAPP17 TAPN1 M0 M16 VCC VSS NB fold_core_stage

* FOLDER F1, PAIRS AT X = 4 20 36 52 68
* the pair at 68, beyond the full scale, folds F1 back near the top as it folds inside the range;
* without it F1 saturates there and pulls the ring crossings of the last transitions outward
XF1A TAPP2 TAPN16 M4 M20 VCC VSS NB fold_core_stage
XF1B TAPP6 TAPN12 M20 M4 VCC VSS NB fold_core_stage
XF1C TAPP10 TAPN8 M4 M20 VCC VSS NB fold_core_stage
XF1D TAPP14 TAPN4 M20 M4 VCC VSS NB fold_core_stage
XF1E TAPP18 TAPN0 M4 M20 VCC VSS NB fold_core_stage heat=0

* FOLDER F2, PAIRS AT X = 8 24 40 56
XF2A TAPP3 TAPN15 M8 M24 VCC VSS NB fold_core_stage
XF2B TAPP7 TAPN11 M24 M8 VCC VSS NB fold_core_stage
XF2C TAPP11 TAPN7 M8 M24 VCC VSS NB fold_core_stage
XF2D TAPP15 TAPN3 M24 M8 VCC VSS NB fold_core_stage
* dummy held on by the string's own 0.25 V, so the even folder swings about zero; taps near the top
* keep its off device's VCE under 1.5 V at fast_hot
XF2X TAPN0 TAPN8 M24 M8 VCC VSS NB fold_core_stage

* FOLDER F3, PAIRS AT X = -4 12 28 44 60
* the pair at -4 does for the bottom what F1's pair at 68 does for the top
* Both pairs beyond the ends run their preamps without self-heating (0.3 mW a device). With it, the
* ramp at fast_hot lost its time step just after the first clock edge.
XF3A TAPP0 TAPN18 M28 M12 VCC VSS NB fold_core_stage heat=0
XF3B TAPP4 TAPN14 M12 M28 VCC VSS NB fold_core_stage
XF3C TAPP8 TAPN10 M28 M12 VCC VSS NB fold_core_stage
XF3D TAPP12 TAPN6 M12 M28 VCC VSS NB fold_core_stage
XF3E TAPP16 TAPN2 M28 M12 VCC VSS NB fold_core_stage

* FOLDER LOADS
* 240 ohm x 1 mA gives +-0.24 V of folded swing; five tails share the pair of loads, low for bandwidth
XL0P VCC M0 VSS rppd w=2u l=1.59u
XL0N VCC M16 VSS rppd w=2u l=1.59u
XL1P VCC M4 VSS rppd w=2u l=1.59u
XL1N VCC M20 VSS rppd w=2u l=1.59u
XL2P VCC M8 VSS rppd w=2u l=1.59u
XL2N VCC M24 VSS rppd w=2u l=1.59u
XL3P VCC M12 VSS rppd w=2u l=1.59u
XL3N VCC M28 VSS rppd w=2u l=1.59u

* INTERPOLATION RING
* R1 R2 R2 R1 between folder outputs; equal values interpolate the near-triangular folds linearly
XR0 M0 M1 VSS rppd w=4u l=2.84u
XR1 M1 M2 VSS rppd w=4u l=2.84u
XR2 M2 M3 VSS rppd w=4u l=2.84u
XR3 M3 M4 VSS rppd w=4u l=2.84u
XR4 M4 M5 VSS rppd w=4u l=2.84u
XR5 M5 M6 VSS rppd w=4u l=2.84u
XR6 M6 M7 VSS rppd w=4u l=2.84u
XR7 M7 M8 VSS rppd w=4u l=2.84u
XR8 M8 M9 VSS rppd w=4u l=2.84u
XR9 M9 M10 VSS rppd w=4u l=2.84u
XR10 M10 M11 VSS rppd w=4u l=2.84u
XR11 M11 M12 VSS rppd w=4u l=2.84u
XR12 M12 M13 VSS rppd w=4u l=2.84u
XR13 M13 M14 VSS rppd w=4u l=2.84u
XR14 M14 M15 VSS rppd w=4u l=2.84u
XR15 M15 M16 VSS rppd w=4u l=2.84u
XR16 M16 M17 VSS rppd w=4u l=2.84u
XR17 M17 M18 VSS rppd w=4u l=2.84u
XR18 M18 M19 VSS rppd w=4u l=2.84u
XR19 M19 M20 VSS rppd w=4u l=2.84u
XR20 M20 M21 VSS rppd w=4u l=2.84u
XR21 M21 M22 VSS rppd w=4u l=2.84u
XR22 M22 M23 VSS rppd w=4u l=2.84u
XR23 M23 M24 VSS rppd w=4u l=2.84u
XR24 M24 M25 VSS rppd w=4u l=2.84u
XR25 M25 M26 VSS rppd w=4u l=2.84u
XR26 M26 M27 VSS rppd w=4u l=2.84u
XR27 M27 M28 VSS rppd w=4u l=2.84u
XR28 M28 M29 VSS rppd w=4u l=2.84u
XR29 M29 M30 VSS rppd w=4u l=2.84u
XR30 M30 M31 VSS rppd w=4u l=2.84u
XR31 M31 M0 VSS rppd w=4u l=2.84u

* WIRE LOADS
* folder outputs collect five collectors each, about 150 um of route
CWF0P M0 VSS 20f
CWF0N M16 VSS 20f
CWF1P M4 VSS 20f
CWF1N M20 VSS 20f
CWF2P M8 VSS 20f
CWF2N M24 VSS 20f
CWF3P M12 VSS 20f
CWF3N M28 VSS 20f
.ends fold_core

* one threshold: degenerated preamp on two taps, degenerated folding pair onto the shared loads
* INA above INB steers the folding tail into OUTA
.subckt fold_core_stage INA INB OUTA OUTB VCC VSS NB heat=1

* preamp
* 8 LSB of linear range from 450 ohm x 0.2 mA, set by resistors and V/R tails, not by VT
XQ1 PA INA EA VSS npn13G2 Nx=1 selft={heat}    ; 0.2 mA a side, 154 GHz in the fT table; low base current on the taps
XQ2 PB INB EB VSS npn13G2 Nx=1 selft={heat}
XREA EA TPRE VSS rppd w=2u l=1.48u              ; 225 ohm a side; one tail, so sink mismatch adds no offset
XREB EB TPRE VSS rppd w=2u l=1.48u
XS1 TPRE NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XRS VCC PT VSS rppd w=2u l=17.2u              ; 2.25 k shared drop, 0.9 V, keeps the folding pair's VCE under 1.5 V
XRA PT PA VSS rppd w=2u l=3.62u               ; 500 ohm, +-0.2 V into the folding pair
XRB PT PB VSS rppd w=2u l=3.62u

* folding pair
* 240 ohm between emitters keeps it linear over most of the preamp's swing
XQ3 OUTA PB FA VSS npn13G2 Nx=1               ; 0.5 mA a side, 243 GHz in the fT table
XQ4 OUTB PA FB VSS npn13G2 Nx=1
XRFA FA TFOLD VSS rppd w=2u l=0.66u           ; 120 ohm a side
XRFB FB TFOLD VSS rppd w=2u l=0.66u
XS2 TFOLD NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* wire loads
CWA PA VSS 5f
CWB PB VSS 5f
.ends fold_core_stage
