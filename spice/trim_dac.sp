.subckt trim_dac T0 T1 T2 T3 OUTP OUTN VCC VDDL VSS NPTAT

* A set bit steers its cell onto OUTP, and a fixed unit always sinks from OUTP, so code c takes
* c + 1 units from OUTP and 15 - c from OUTN, and V(OUTN) - V(OUTP) is 2c - 14 units times the
* load. Code 7 is the zero, code 0 puts every cell on OUTN and code 15 every cell on OUTP.

* SWITCH RAIL
* Two stacked diodes at one unit put the rail 1.95 to 2.11 V above VSS over the corners, whatever
* VDDL is. The cells' drains sit a cascode Vgs below it, at 0.83 to 0.94 V.
xmrs rs NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit
xmrd rs rs VCC VCC sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmro RAIL rs VCC VCC sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmrt RAIL RAIL rm VSS sg13_hv_nmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrb rm rm VSS VSS sg13_hv_nmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.5 pF holds the cascode gates against the folder outputs' swing
xcr RAIL VSS cap_cmim w=18u l=18u

* LEVEL SHIFTERS
* The inverters run from VDDL and each cross-coupled pair from the rail. The pull-downs have 35
* times the W/L of the long PMOS, so a pair still flips at VDDL = 1.08 V when cold.
xmi0n tc0 T0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi0p tc0 T0 VDDL VDDL sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml0n sn0 T0 VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml0p sp0 tc0 VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx0n sn0 sp0 RAIL RAIL sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmx0p sp0 sn0 RAIL RAIL sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmi1n tc1 T1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1p tc1 T1 VDDL VDDL sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml1n sn1 T1 VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml1p sp1 tc1 VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx1n sn1 sp1 RAIL RAIL sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmx1p sp1 sn1 RAIL RAIL sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmi2n tc2 T2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2p tc2 T2 VDDL VDDL sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml2n sn2 T2 VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml2p sp2 tc2 VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx2n sn2 sp2 RAIL RAIL sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmx2p sp2 sn2 RAIL RAIL sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmi3n tc3 T3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi3p tc3 T3 VDDL VDDL sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml3n sn3 T3 VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml3p sp3 tc3 VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx3n sn3 sp3 RAIL RAIL sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmx3p sp3 sn3 RAIL RAIL sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CASCODES
* Narrow, so each folder output sees a few fF. The switches under them run in triode.
xmcp OUTP RAIL cp VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcn OUTN RAIL cn VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SWITCHES
* m = 2^k, so every switch carries one unit a copy and every cell's drain sits at the same level
xms0p cp sp0 c0 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms0n cn sn0 c0 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1p cp sp1 c1 VSS sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1n cn sn1 c1 VSS sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2p cp sp2 c2 VSS sg13_hv_nmos w=2u l=0.45u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2n cn sn2 c2 VSS sg13_hv_nmos w=2u l=0.45u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3p cp sp3 c3 VSS sg13_hv_nmos w=2u l=0.45u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3n cn sn3 c3 VSS sg13_hv_nmos w=2u l=0.45u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* always on, so the fixed unit's drain sits where the others' do
xmsf cp RAIL cf VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* UNIT CELLS
* Separate instances, so the binary weights average their mismatch. 16 um2 each gives about
* 1 % of current mismatch a unit.
xmuf cf NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu0 c0 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu1a c1 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu1b c1 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu2a c2 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu2b c2 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu2c c2 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu2d c2 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu3a c3 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu3b c3 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu3c c3 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu3d c3 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu3e c3 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu3f c3 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu3g c3 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmu3h c3 NPTAT VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOADS
* OUTP and OUTN run to the folder loads
cwop OUTP VSS 5f
cwon OUTN VSS 5f

.ends trim_dac
