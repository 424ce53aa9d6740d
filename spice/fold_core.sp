.subckt fold_core TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 M16 M17 M18 M19 M20 M21 M22 M23 M24 M25 M26 M27 M28 M29 M30 M31
+ TPRE0 TPRE1 TPRE2 TPRE3 TPRE4 TPRE5 TPRE6 TPRE7 TPRE8 TPRE9 TPRE10 TPRE11 TPRE12 TPRE13 TPRE14 TPRE15 TPRE16 TPRE17 TPRE18 TPREX
+ TFOLD0 TFOLD1 TFOLD2 TFOLD3 TFOLD4 TFOLD5 TFOLD6 TFOLD7 TFOLD8 TFOLD9 TFOLD10 TFOLD11 TFOLD12 TFOLD13 TFOLD14 TFOLD15 TFOLD16 TFOLD17 TFOLD18 TFOLDX
+ VCC VSS

* STAGES IN THRESHOLD ORDER
* stage s sits at x = 4s - 4 and compares tap s of the positive string with tap 18 - s of the negative one;
* the folders interleave F3 F0 F1 F2 along the row, and each folder's orientation alternates
XS0 TP0 TN18 M28 M12 PA0 PB0 TPRE0 TFOLD0 VCC VSS fold_core_end     ; x = -4, F3
XS1 TP1 TN17 M0 M16 PA1 PB1 TPRE1 TFOLD1 VCC VSS fold_core_stage   ; x = 0, F0
XS2 TP2 TN16 M4 M20 PA2 PB2 TPRE2 TFOLD2 VCC VSS fold_core_stage   ; x = 4, F1
XS3 TP3 TN15 M8 M24 PA3 PB3 TPRE3 TFOLD3 VCC VSS fold_core_stage   ; x = 8, F2
XS4 TP4 TN14 M12 M28 PA4 PB4 TPRE4 TFOLD4 VCC VSS fold_core_stage   ; x = 12, F3
XS5 TP5 TN13 M16 M0 PA5 PB5 TPRE5 TFOLD5 VCC VSS fold_core_stage   ; x = 16, F0
XS6 TP6 TN12 M20 M4 PA6 PB6 TPRE6 TFOLD6 VCC VSS fold_core_stage   ; x = 20, F1
XS7 TP7 TN11 M24 M8 PA7 PB7 TPRE7 TFOLD7 VCC VSS fold_core_stage   ; x = 24, F2
XS8 TP8 TN10 M28 M12 PA8 PB8 TPRE8 TFOLD8 VCC VSS fold_core_stage   ; x = 28, F3
XS9 TP9 TN9 M0 M16 PA9 PB9 TPRE9 TFOLD9 VCC VSS fold_core_stage   ; x = 32, F0
XS10 TP10 TN8 M4 M20 PA10 PB10 TPRE10 TFOLD10 VCC VSS fold_core_stage   ; x = 36, F1
XS11 TP11 TN7 M8 M24 PA11 PB11 TPRE11 TFOLD11 VCC VSS fold_core_stage   ; x = 40, F2
XS12 TP12 TN6 M12 M28 PA12 PB12 TPRE12 TFOLD12 VCC VSS fold_core_stage   ; x = 44, F3
XS13 TP13 TN5 M16 M0 PA13 PB13 TPRE13 TFOLD13 VCC VSS fold_core_stage   ; x = 48, F0
XS14 TP14 TN4 M20 M4 PA14 PB14 TPRE14 TFOLD14 VCC VSS fold_core_stage   ; x = 52, F1
XS15 TP15 TN3 M24 M8 PA15 PB15 TPRE15 TFOLD15 VCC VSS fold_core_stage   ; x = 56, F2
XS16 TP16 TN2 M28 M12 PA16 PB16 TPRE16 TFOLD16 VCC VSS fold_core_stage   ; x = 60, F3
XS17 TP17 TN1 M0 M16 PA17 PB17 TPRE17 TFOLD17 VCC VSS fold_core_stage   ; x = 64, F0
XS18 TP18 TN0 M4 M20 PA18 PB18 TPRE18 TFOLD18 VCC VSS fold_core_end     ; x = 68, F1
* F2 has four stages, so a dummy held on by the string's own 0.25 V adds one tail to M24 and the
* folder swings about zero
XSX TN1 TN9 M24 M8 PAX PBX TPREX TFOLDX VCC VSS fold_core_dummy

* OFFSET AVERAGING
* equal to the preamp loads: a stage's offset current spreads over about two neighbours each side,
* while a straight run of outputs along the array, the signal, carries no current through them
XRAA0 PA0 PA1 VSS rppd w=4u l=9.73u
XRAB0 PB0 PB1 VSS rppd w=4u l=9.73u
XRAA1 PA1 PA2 VSS rppd w=4u l=9.73u
XRAB1 PB1 PB2 VSS rppd w=4u l=9.73u
XRAA2 PA2 PA3 VSS rppd w=4u l=9.73u
XRAB2 PB2 PB3 VSS rppd w=4u l=9.73u
XRAA3 PA3 PA4 VSS rppd w=4u l=9.73u
XRAB3 PB3 PB4 VSS rppd w=4u l=9.73u
XRAA4 PA4 PA5 VSS rppd w=4u l=9.73u
XRAB4 PB4 PB5 VSS rppd w=4u l=9.73u
XRAA5 PA5 PA6 VSS rppd w=4u l=9.73u
XRAB5 PB5 PB6 VSS rppd w=4u l=9.73u
XRAA6 PA6 PA7 VSS rppd w=4u l=9.73u
XRAB6 PB6 PB7 VSS rppd w=4u l=9.73u
XRAA7 PA7 PA8 VSS rppd w=4u l=9.73u
XRAB7 PB7 PB8 VSS rppd w=4u l=9.73u
XRAA8 PA8 PA9 VSS rppd w=4u l=9.73u
XRAB8 PB8 PB9 VSS rppd w=4u l=9.73u
XRAA9 PA9 PA10 VSS rppd w=4u l=9.73u
XRAB9 PB9 PB10 VSS rppd w=4u l=9.73u
XRAA10 PA10 PA11 VSS rppd w=4u l=9.73u
XRAB10 PB10 PB11 VSS rppd w=4u l=9.73u
XRAA11 PA11 PA12 VSS rppd w=4u l=9.73u
XRAB11 PB11 PB12 VSS rppd w=4u l=9.73u
XRAA12 PA12 PA13 VSS rppd w=4u l=9.73u
XRAB12 PB12 PB13 VSS rppd w=4u l=9.73u
XRAA13 PA13 PA14 VSS rppd w=4u l=9.73u
XRAB13 PB13 PB14 VSS rppd w=4u l=9.73u
XRAA14 PA14 PA15 VSS rppd w=4u l=9.73u
XRAB14 PB14 PB15 VSS rppd w=4u l=9.73u
XRAA15 PA15 PA16 VSS rppd w=4u l=9.73u
XRAB15 PB15 PB16 VSS rppd w=4u l=9.73u
XRAA16 PA16 PA17 VSS rppd w=4u l=9.73u
XRAB16 PB16 PB17 VSS rppd w=4u l=9.73u
XRAA17 PA17 PA18 VSS rppd w=4u l=9.73u
XRAB17 PB17 PB18 VSS rppd w=4u l=9.73u

* FOLDER LOADS
* 240 ohm, four times the first converter's area for 0.3 % matching; five tails share each pair
* 40 ohm of common-mode drop at 5 mA lowers the folder outputs by 0.2 V, which keeps the folding pairs'
* VCE under 1.5 V at fast_hot with the preamps' deeper drop
XRC0 VCC VF0 VSS rppd w=20u l=2.8u
XL0P VF0 M0 VSS rppd w=4u l=3.45u
XL0N VF0 M16 VSS rppd w=4u l=3.45u
XRC1 VCC VF1 VSS rppd w=20u l=2.8u
XL1P VF1 M4 VSS rppd w=4u l=3.45u
XL1N VF1 M20 VSS rppd w=4u l=3.45u
XRC2 VCC VF2 VSS rppd w=20u l=2.8u
XL2P VF2 M8 VSS rppd w=4u l=3.45u
XL2N VF2 M24 VSS rppd w=4u l=3.45u
XRC3 VCC VF3 VSS rppd w=20u l=2.8u
XL3P VF3 M12 VSS rppd w=4u l=3.45u
XL3N VF3 M28 VSS rppd w=4u l=3.45u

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

.ends fold_core

* one threshold: degenerated preamp on two taps, degenerated folding pair onto the shared loads
* INA above INB steers the folding tail into OUTA
.subckt fold_core_stage INA INB OUTA OUTB PA PB TPRE TFOLD VCC VSS

* PREAMP
* four units a side, each its own mismatch draw, so the pair's area error falls by two
* 0.6 mA tail, 200 ohm against 87 ohm of re: gain 2.3 at tt, within 8 % from -40 to 105 C, linear over +-8 LSB
XQA1 PA INA EA VSS npn13G2 Nx=1               ; 75 uA a unit
XQA2 PA INA EA VSS npn13G2 Nx=1
XQA3 PA INA EA VSS npn13G2 Nx=1
XQA4 PA INA EA VSS npn13G2 Nx=1
XQB1 PB INB EB VSS npn13G2 Nx=1
XQB2 PB INB EB VSS npn13G2 Nx=1
XQB3 PB INB EB VSS npn13G2 Nx=1
XQB4 PB INB EB VSS npn13G2 Nx=1
XREA EA TPRE VSS rppd w=6u l=4.35u              ; 200 ohm, 26 um2 for 0.3 % matching
XREB EB TPRE VSS rppd w=6u l=4.35u
XRS VCC PT VSS rppd w=2u l=14.2u               ; 1.88 k shared, 1.13 V: an off device's VCE stays under 1.5 V when cold
XRA PT PA VSS rppd w=4u l=9.73u                ; 650 ohm, +-0.2 V into the folding pair
XRB PT PB VSS rppd w=4u l=9.73u

* FOLDING PAIR
* two units a side; 120 ohm a side against 52 ohm of re keeps it linear over most of the preamp's swing
XQ3A OUTA PB FA VSS npn13G2 Nx=1               ; 0.25 mA a unit
XQ3B OUTA PB FA VSS npn13G2 Nx=1
XQ4A OUTB PA FB VSS npn13G2 Nx=1
XQ4B OUTB PA FB VSS npn13G2 Nx=1
XRFA FA TFOLD VSS rppd w=8u l=3.42u            ; 120 ohm, 27 um2
XRFB FB TFOLD VSS rppd w=8u l=3.42u

.ends fold_core_stage

* The end stages lack their outer neighbour in the averaging network, which pulls the crossings at
* x = 0 and 64 inward by about 1 LSB. About a quarter of the degeneration gives the end stage the extra gain
* that stands in for the missing neighbour, and the first crossings then lie within 0.1 LSB in a model
* of the network from -40 to 105 C.
.subckt fold_core_end INA INB OUTA OUTB PA PB TPRE TFOLD VCC VSS

* PREAMP
* four units a side, each its own mismatch draw, so the pair's area error falls by two
* 0.6 mA tail, 200 ohm against 87 ohm of re: gain 2.3 at tt, within 8 % from -40 to 105 C, linear over +-8 LSB
XQA1 PA INA EA VSS npn13G2 Nx=1               ; 75 uA a unit
XQA2 PA INA EA VSS npn13G2 Nx=1
XQA3 PA INA EA VSS npn13G2 Nx=1
XQA4 PA INA EA VSS npn13G2 Nx=1
XQB1 PB INB EB VSS npn13G2 Nx=1
XQB2 PB INB EB VSS npn13G2 Nx=1
XQB3 PB INB EB VSS npn13G2 Nx=1
XQB4 PB INB EB VSS npn13G2 Nx=1
XREA EA TPRE VSS rppd w=12u l=1.9u              ; 47 ohm: see above
XREB EB TPRE VSS rppd w=12u l=1.9u
XRS VCC PT VSS rppd w=2u l=14.2u               ; 1.88 k shared, 1.13 V: an off device's VCE stays under 1.5 V when cold
XRA PT PA VSS rppd w=4u l=9.73u                ; 650 ohm, +-0.2 V into the folding pair
XRB PT PB VSS rppd w=4u l=9.73u

* FOLDING PAIR
* two units a side; 120 ohm a side against 52 ohm of re keeps it linear over most of the preamp's swing
XQ3A OUTA PB FA VSS npn13G2 Nx=1               ; 0.25 mA a unit
XQ3B OUTA PB FA VSS npn13G2 Nx=1
XQ4A OUTB PA FB VSS npn13G2 Nx=1
XQ4B OUTB PA FB VSS npn13G2 Nx=1
XRFA FA TFOLD VSS rppd w=8u l=3.42u            ; 120 ohm, 27 um2
XRFB FB TFOLD VSS rppd w=8u l=3.42u

.ends fold_core_end

* F2's dummy: held fully on, so single preamp units serve
.subckt fold_core_dummy INA INB OUTA OUTB PA PB TPRE TFOLD VCC VSS
XQA PA INA EA VSS npn13G2 Nx=1
XQB PB INB EB VSS npn13G2 Nx=1
XREA EA TPRE VSS rppd w=6u l=4.35u
XREB EB TPRE VSS rppd w=6u l=4.35u
XRS VCC PT VSS rppd w=2u l=14.2u
XRA PT PA VSS rppd w=4u l=9.73u
XRB PT PB VSS rppd w=4u l=9.73u
* the folding pair matches the others, so F2's outputs carry the same capacitance as F0's
XQ3A OUTA PB FA VSS npn13G2 Nx=1
XQ3B OUTA PB FA VSS npn13G2 Nx=1
XQ4A OUTB PA FB VSS npn13G2 Nx=1
XQ4B OUTB PA FB VSS npn13G2 Nx=1
XRFA FA TFOLD VSS rppd w=8u l=3.42u
XRFB FB TFOLD VSS rppd w=8u l=3.42u
.ends fold_core_dummy
