.subckt cml2cmos INP INN OUT VDDL VSS

* CURRENT LOADS
* 300 uA of hv PMOS current gives 0.36 V, well inside the lv PMOS input range
xrlp INP VSS VSS rppd w=1u l=4.51u
xrln INN VSS VSS rppd w=1u l=4.51u

* INPUT STAGE
* Degenerated PMOS inputs take the ground-referred levels without a shift. Neither side
* switches off, so no mirror node has to discharge through its own subthreshold current.
xrsa VDDL SA VSS rppd w=1u l=19.2u
xrsb VDDL SB VSS rppd w=1u l=19.2u
xmpa DA INN SA VDDL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb DB INP SB VDDL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmna DA DA VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb DB DB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CURRENT COMPARISON
* Y falls when the INP current wins
xmnc C DB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpc C C VDDL VDDL sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpy Y C VDDL VDDL sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmny Y DA VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT INVERTER
xmpo OUT Y VDDL VDDL sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmno OUT Y VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
cwo OUT VSS 5f
.ends cml2cmos
