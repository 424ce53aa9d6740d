.subckt comparator INP INN CKP CKN OUTP OUTN VCC VSS NB

* PREAMP
* Always on, so the ring sees the same base current in both clock phases. Nx=4 cuts the
* thermal resistance to a third, and with it the offset a full-scale sample leaves behind.
xq1 MN INP EPRE VSS npn13G2 Nx=4
xq2 MP INN EPRE VSS npn13G2 Nx=4
xmpre EPRE NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xrmp VCC MP VSS rppd w=2u l=12.2u
xrmn VCC MN VSS rppd w=2u l=12.2u

* MASTER LATCH
* The preamp collectors are the master nodes. The latch pair must outweigh the preamp's
* 100 uA, and 300 uA on 1.6 kohm keeps the latch VCE above 0.35 V when cold.
xq3 MP MN EML VSS npn13G2 Nx=1
xq4 MN MP EML VSS npn13G2 Nx=1

* MASTER FOLLOWERS
* The slave track pair hangs from these, so its collector swing does not kick the master
xq15 VCC MP FMP VSS npn13G2 Nx=1
xq16 VCC MN FMN VSS npn13G2 Nx=1
xrfmp FMP VSS VSS rppd w=0.5u l=29.1u
xrfmn FMN VSS VSS rppd w=0.5u l=29.1u

* SLAVE LATCH
xq5 SN FMP EST VSS npn13G2 Nx=1
xq6 SP FMN EST VSS npn13G2 Nx=1
xq7 SP SN ESL VSS npn13G2 Nx=1
xq8 SN SP ESL VSS npn13G2 Nx=1
* The slave nodes jump by 0.2 V when the slave opens, and the track pair's Cbc carries that
* into the followers in favour of the previous decision. The cross capacitors cancel it.
xcnp SP FMP cap_cmim w=1.14u l=1.14u
xcnn SN FMN cap_cmim w=1.14u l=1.14u
xrsp VCC SP VSS rppd w=2u l=7.58u
xrsn VCC SN VSS rppd w=2u l=7.58u

* CLOCK PAIRS
* The collector resistors take 0.3 V off the clock transistors, which would otherwise
* reach 1.45 V of VCE at the fast corner.
xq9 CA CKP ECA VSS npn13G2 Nx=1
xrca EML CA VSS rppd w=2u l=11.4u
xq10 DUMP CKN ECA VSS npn13G2 Nx=1
xrdump VCC DUMP VSS rppd w=2u l=34.6u
xmca ECA NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xq11 EST CKP ECB VSS npn13G2 Nx=1
xq12 CB CKN ECB VSS npn13G2 Nx=1
xrcb ESL CB VSS rppd w=2u l=5.65u
xmcb ECB NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* The pair above a switched-off clock transistor would sit at zero current, where the
* HBT self-heating model stalls, so each keeps a small current. The master's is only 3 uA
* because it adds positive feedback while tracking, which slows the recovery from a
* full-scale sample.
xmka EML NB VSS VSS sg13_hv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrkb EST ECB VSS rppd w=0.5u l=77.7u
xrkc ESL ECB VSS rppd w=0.5u l=156u

* FOLLOWERS AND GATE LEVEL SHIFT
* 0.5 V on the bypassed resistor gives the hv PMOS about 1.6 V of gate drive
xq13 VCC SP EFP VSS npn13G2 Nx=1
xq14 VCC SN EFN VSS npn13G2 Nx=1
xrdp EFP GP VSS rppd w=1u l=9.54u
xrdn EFN GN VSS rppd w=1u l=9.54u
xcdp EFP GP cap_cmim w=10u l=10u
xcdn EFN GN cap_cmim w=10u l=10u
xmfp GP NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmfn GN NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* OUTPUT PAIR
xmop OUTP GN PS PS sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xmon OUTN GP PS PS sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xrtail VCC PS VSS rppd w=2u l=12.2u

* WIRE LOADS
* route from the comparator row to the level shifters
cwop OUTP VSS 15f
cwon OUTN VSS 15f
cwgp GP VSS 3f
cwgn GN VSS 3f
.ends comparator
