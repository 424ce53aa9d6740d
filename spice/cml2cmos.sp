.subckt cml2cmos INP INN OUT VDDL VSS

* CURRENT LOADS
* 300 uA of hv PMOS current gives 0.36 V, well inside the lv PMOS input range
xrlp INP VSS VSS rppd w=1u l=4.51u
xrln INN VSS VSS rppd w=1u l=4.51u

* CURRENT COMPARISON
* Each lv PMOS sees VDDL less its load level, so the one on the quieter load conducts
* several times more. Y compares the INP side's PMOS with a mirror of the INN side's and
* falls when the INP current wins. Neither side switches off, which keeps the mirror fast.
xmpa DA INN VDDL VDDL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmna DA DA VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpy Y INP VDDL VDDL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmny Y DA VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT INVERTER
xmpo OUT Y VDDL VDDL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmno OUT Y VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
cwo OUT VSS 5f
.ends cml2cmos
