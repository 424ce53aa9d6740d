.subckt comparator INP INN CKP CKN OUTP OUTN VCC VSS NB

* PREAMP
* Always on, so the ring sees the same base current in both clock phases. 100 uA on 2 kohm
* gives a gain of 3.8 at tt.
* The 32 preamp inputs are the ring's main load. Nx=2 halves each input's capacitance, mostly
* Miller Cbc (58 to 29 fF at slow_cold), which lifts the slow_cold bandwidth from 1.84 to
* 2.57 GHz. The smaller emitter heats more, so a long full-scale hold leaves 0.6 mV at the
* input at tt, against 0.35 mV at Nx=4.
xq1 PN INP EPRE VSS npn13G2 Nx=2
xq2 PP INN EPRE VSS npn13G2 Nx=2
xmpre EPRE NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xrpp VCC PP VSS rppd w=2u l=15.3u
xrpn VCC PN VSS rppd w=2u l=15.3u

* MASTER LATCH
* 200 uA on 1.5 kohm gives a track gain of 5.8 at tt, and 0.3 V of swing leaves the
* latch at least 0.45 V of VCE when cold
xq17 MN PP ETR VSS npn13G2 Nx=1
xq18 MP PN ETR VSS npn13G2 Nx=1
xq3 MP MN EML VSS npn13G2 Nx=1
xq4 MN MP EML VSS npn13G2 Nx=1
xrmp VCC MP VSS rppd w=2u l=11.4u
xrmn VCC MN VSS rppd w=2u l=11.4u

* SLAVE LATCH
* 400 uA on 950 ohm, 0.38 V of swing for the output pair's gates
xq5 SN MP EST VSS npn13G2 Nx=1
xq6 SP MN EST VSS npn13G2 Nx=1
xq7 SP SN ESL VSS npn13G2 Nx=1
xq8 SN SP ESL VSS npn13G2 Nx=1
xrsp VCC SP VSS rppd w=2u l=7.19u
xrsn VCC SN VSS rppd w=2u l=7.19u

* The slave nodes jump by 0.2 V when the slave opens, and the track pair's Cbc carries that
* into the master in favour of the previous decision, 0.6 to 0.9 mV referred to the input.
* Each cross device is the track pair's twin, so its Cbc, the same junction, crosses from the
* other slave node and cancels the kick at every HBT corner. Two MIM capacitors did this before
* and left the decision held with wcs HBT against bcs MIM. A 3 uA sink, as under the master's
* idle pairs, keeps each twin conducting: with its emitter on its base and no current, ngspice
* found no operating point at slow_cold. Its collector current is the sink's on either side, so
* it adds no differential signal, and its Cbe is bootstrapped by the emitter.
xcnp SP MP EDP VSS npn13G2 Nx=1 selft=0
xcnn SN MN EDN VSS npn13G2 Nx=1 selft=0
xmdp EDP NB VSS VSS sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdn EDN NB VSS VSS sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CLOCK PAIRS
* Pair A tracks the master while CKP is low and regenerates it while CKP is high. Pair B
* makes the slave transparent while CKP is high and holds it while CKP is low.
xq9 EML CKP ECA VSS npn13G2 Nx=1
xq10 ETR CKN ECA VSS npn13G2 Nx=1
xmca ECA NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xq11 EST CKP ECB VSS npn13G2 Nx=1
xq12 ESL CKN ECB VSS npn13G2 Nx=1
xmcb ECB NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* The pair above a switched-off clock transistor would sit at zero current, where the
* HBT self-heating model stalls, so each keeps a small current. The master's two are only
* 3 uA: the latch's adds positive feedback while tracking, and the track pair's carries the
* input into the master while it regenerates.
xmkl EML NB VSS VSS sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkt ETR NB VSS VSS sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrks EST ECB VSS rppd w=0.5u l=77.7u
xrkh ESL ECB VSS rppd w=0.5u l=77.7u

* FOLLOWERS AND GATE LEVEL SHIFT
* 0.5 V on the bypassed resistor gives the hv PMOS its gate drive. The capacitor is 15 times
* the gate node, because the share of a step that it does not carry settles with R times C,
* 2.7 ns.
xq13 VCC SP EFP VSS npn13G2 Nx=1
xq14 VCC SN EFN VSS npn13G2 Nx=1
xrgp EFP GP VSS rppd w=1u l=9.54u
xrgn EFN GN VSS rppd w=1u l=9.54u
xcgp EFP GP cap_cmim w=26u l=26u
xcgn EFN GN cap_cmim w=26u l=26u
xmfp GP NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmfn GN NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* OUTPUT PAIR
* about 0.5 V on the tail resistor sets 280 uA
xmop OUTP GN PS PS sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xmon OUTN GP PS PS sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xrtail VCC PS VSS rppd w=2u l=13.8u

* WIRE LOADS
* route from the comparator row to the level shifters
cwop OUTP VSS 15f
cwon OUTN VSS 15f
cwgp GP VSS 3f
cwgn GN VSS 3f
.ends comparator
