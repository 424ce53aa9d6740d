.subckt bias VCC VSS NB NS NPTAT

* The Brokaw pair holds vbg at its zero-TC level and the follower xmf drives vbg into xrref, so the
* follower carries vbg / R(rppd). The output mirror copies that current into the NB diode.

* BROKAW CORE
* 21 uA each at 27 C (PTAT, 15 to 29 uA over the corners), emitter ratio 8 for 54 mV of delta Vbe
xq1 c1 vbg e VSS npn13G2 Nx=1
xq2 c2 vbg e2 VSS npn13G2 Nx=8
* 2.7 kohm, delta Vbe / 20 uA
xr1 e2 e VSS rppd w=1u l=10u
* 7.1 kohm, ratio to xr1 trimmed for vbg flat within 1.2 mV from -40 to 105 C (1.042 V)
xr2 e VSS VSS rppd w=1u l=27u

* CASCODES
* Hold the collectors near vbg (VCE 0.55 to 0.85 V at every corner) because the mirror side sits
* up to 2.4 V, above the npn13G2's 1.6 V limit.
xmc1 x vcasc c1 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmc2 pg vcasc c2 VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* CORE MIRROR
* l=2u for output resistance at x, about 50 dB of loop gain
xmp1 pg pg VCC VCC sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmp2 x pg VCC VCC sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 1.35 pF, dominant pole at x, 4 to 6 MHz unity gain and 95 deg margin, loop bench
xcc x VSS cap_cmim w=30u l=30u

* FOLLOWER AND REFERENCE RESISTOR
* The loop bench injects across xrg (1.1 kohm), so its size is copied there.
xrg x xg VSS rppd w=1u l=4u
* 200 uA, 8 units to keep x below VCC - 0.8 V at slow_cold despite body effect
xmf fd xg vbg VSS sg13_hv_nmos w=10u l=1u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 4.8 kohm, trimmed for IUNIT = 100 uA at VDS = 1.0 V, tt
xrref vbg VSS VSS rppd w=2u l=36.4u

* OUTPUT MIRROR
* 20 uA a unit, 1:1 into two unit sinks for 100 uA each
xmpd fd fd VCC VCC sg13_hv_pmos w=10u l=2u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpo NB fd VCC VCC sg13_hv_pmos w=10u l=2u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmnb NB NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* STRING REFERENCE
* The string segments are 30 % rppd head, whose temperature coefficient and corner differ from the body's,
* so a current set by xrref let the thresholds close up by 9 % at slow_hot. A second follower on xg puts
* vbg across 23 units of the segments' own length, and the strings' sinks copy that current.
xmfs fs xg vbs VSS sg13_hv_nmos w=10u l=1u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; as xmf, so its Vgs matches
* 23 units of 229 ohm, 5.3 kohm: 200 uA at vbg
xrs1 vbs vs1 VSS rppd w=1u l=0.611u
xrs2 vs1 vs2 VSS rppd w=1u l=0.611u
xrs3 vs2 vs3 VSS rppd w=1u l=0.611u
xrs4 vs3 vs4 VSS rppd w=1u l=0.611u
xrs5 vs4 vs5 VSS rppd w=1u l=0.611u
xrs6 vs5 vs6 VSS rppd w=1u l=0.611u
xrs7 vs6 vs7 VSS rppd w=1u l=0.611u
xrs8 vs7 vs8 VSS rppd w=1u l=0.611u
xrs9 vs8 vs9 VSS rppd w=1u l=0.611u
xrs10 vs9 vs10 VSS rppd w=1u l=0.611u
xrs11 vs10 vs11 VSS rppd w=1u l=0.611u
xrs12 vs11 vs12 VSS rppd w=1u l=0.611u
xrs13 vs12 vs13 VSS rppd w=1u l=0.611u
xrs14 vs13 vs14 VSS rppd w=1u l=0.611u
xrs15 vs14 vs15 VSS rppd w=1u l=0.611u
xrs16 vs15 vs16 VSS rppd w=1u l=0.611u
xrs17 vs16 vs17 VSS rppd w=1u l=0.611u
xrs18 vs17 vs18 VSS rppd w=1u l=0.611u
xrs19 vs18 vs19 VSS rppd w=1u l=0.611u
xrs20 vs19 vs20 VSS rppd w=1u l=0.611u
xrs21 vs20 vs21 VSS rppd w=1u l=0.611u
xrs22 vs21 vs22 VSS rppd w=1u l=0.611u
xrs23 vs22 VSS VSS rppd w=1u l=0.611u
* 1:1 into the NS diode of two units, so each string sink unit carries 100 uA
xmpds fs fs VCC VCC sg13_hv_pmos w=10u l=2u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmpos NS fs VCC VCC sg13_hv_pmos w=10u l=2u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmns NS NS VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* PTAT OUTPUT
* A copy of the core current into the diode that the trim DACs' unit cells mirror
xmpt NPTAT pg VCC VCC sg13_hv_pmos w=8.5u l=2u ng=2 as=2.89p ad=1.615p ps=18.36u pd=9.26u   ; 18 uA at 27 C from the core's 21 uA
xmnpt NPTAT NPTAT VSS VSS sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; one trim unit cell

* CASCODE BIAS
* A cascode's copy at 20 uA sets vcasc one Vgs above vbg. Its current returns through xrref and
* scales the follower's current by 1/1.1, which the trim of xrref includes.
xmpc vcasc fd VCC VCC sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmncd vcasc vcasc vbg VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* START-UP
* With no core current su is pulled low and xminj lifts x. Once the core runs, xmss (4 copies of
* its current) overpowers the 2 to 4 uA pull-down and turns xminj off completely.
xmss su pg VCC VCC sg13_hv_pmos w=10u l=2u ng=2 m=4 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmsd su VCC VSS VSS sg13_hv_nmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminj x su VCC VCC sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
* vbg and fd run across the block, NB, NS and NPTAT to its edge
cwvbg vbg VSS 10f
cwfd fd VSS 10f
cwnb NB VSS 10f
cwns NS VSS 10f
cwnptat NPTAT VSS 10f

.ends bias
