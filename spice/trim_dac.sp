.subckt trim_dac T0 T1 T2 T3 OUTP OUTN VCC VDDL VSS NPTAT

* CASCODE BIAS
* One unit of PTAT current runs down a stack whose lower diode is a unit cell, so bm sits at the level
* of NPTAT and CASC one cascode Vgs above it. The cells' drains then follow the NPTAT diode's drain
* from corner to corner, which holds the mirror ratio.
xmbs bs NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; a unit cell
xmbd bs bs VCC VCC sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 1:1, short for Newton
xmbo CASC bs VCC VCC sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmbd
xmbt CASC CASC bm VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; an eighth of a cascode, so the cells sit near NPTAT's level at 8 units
xmbb bm bm VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; a unit cell
* 0.26 pF holds the cascode gates against the folder outputs' swing
xcc CASC VSS cap_cmim w=13u l=13u

* SWITCH RAIL
* A resistor feeds these diodes because a current source into a diode stack cost Newton up to 67
* iterations when cold. Decks give RAIL a nodeset of 2.3 V and CASC one of 2.05 V, without which four
* DACs and the bias block fell into gmin stepping at every corner.
xrr VCC RAIL VSS rppd w=0.5u l=100u   ; 52 kohm, rail at 2.2 to 2.4 V
xmrt RAIL RAIL rm VSS sg13_hv_nmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; narrow, for a high rail
xmrb rm rm VSS VSS sg13_hv_nmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xmrt

* LEVEL SHIFTERS
* Ratioed stages from the rail, one driven by the bit and one by its inverse, so exactly one stage of a
* bit conducts. Bits 1 to 3 repeat bit 0.
xmi0p tb0 T0 VDDL VDDL sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives gates only
xmi0n tb0 T0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; drives gates only
xmh0n sn0 VSS RAIL RAIL sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 1.3 to 2 uA
xml0n sn0 T0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 44 times the pull-up's W/L
xmh0p sp0 VSS RAIL RAIL sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as xmh0n
xml0p sp0 tb0 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xml0n

xmi1p tb1 T1 VDDL VDDL sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1n tb1 T1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmh1n sn1 VSS RAIL RAIL sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1n sn1 T1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh1p sp1 VSS RAIL RAIL sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml1p sp1 tb1 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmi2p tb2 T2 VDDL VDDL sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2n tb2 T2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmh2n sn2 VSS RAIL RAIL sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2n sn2 T2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh2p sp2 VSS RAIL RAIL sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2p sp2 tb2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmi3p tb3 T3 VDDL VDDL sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi3n tb3 T3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmh3n sn3 VSS RAIL RAIL sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml3n sn3 T3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh3p sp3 VSS RAIL RAIL sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml3p sp3 tb3 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CASCODES
* Two fingers around one drain, 4 to 6 fF on each folder output
xmcp OUTP CASC cp VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; keeps the cells' drains above 0.75 V with 16 units on one side
xmcn OUTN CASC cn VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; as xmcp

* SWITCHES
* In triode under the cascodes. m = 2^k, so every switch copy carries one unit.
xms0p cp sp0 c0 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 20 to 80 mV at one unit
xms0n cn sn0 c0 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1p cp sp1 c1 VSS sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1n cn sn1 c1 VSS sg13_hv_nmos w=2u l=0.45u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2p cp sp2 c2 VSS sg13_hv_nmos w=2u l=0.45u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2n cn sn2 c2 VSS sg13_hv_nmos w=2u l=0.45u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3p cp sp3 c3 VSS sg13_hv_nmos w=2u l=0.45u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms3n cn sn3 c3 VSS sg13_hv_nmos w=2u l=0.45u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsf cp RAIL cf VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; the fixed unit, which makes code 7 the zero

* UNIT CELLS
* 24 um2 each for 0.7 % of current mismatch sigma, and separate instances so that each draws its own
xmuf cf NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu0 c0 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu1a c1 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu1b c1 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu2a c2 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu2b c2 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu2c c2 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu2d c2 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu3a c3 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu3b c3 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu3c c3 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu3d c3 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu3e c3 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu3f c3 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu3g c3 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmu3h c3 NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* WIRE LOADS
* OUTP and OUTN run to the folder loads
cwop OUTP VSS 5f
cwon OUTN VSS 5f

.ends trim_dac
