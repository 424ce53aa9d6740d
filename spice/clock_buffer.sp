.subckt clock_buffer CLKP CLKN CKP0 CKP1 CKP2 CKP3 CKP4 CKP5 CKP6 CKP7 CKP8 CKP9 CKP10 CKP11 CKP12 CKP13 CKP14 CKP15 CKP16 CKP17 CKP18 CKN0 CKN1 CKN2 CKN3 CKN4 CKN5 CKN6 CKN7 CKN8 CKN9 CKN10 CKN11 CKN12 CKN13 CKN14 CKN15 CKN16 CKN17 CKN18 DOUTP DOUTN VCC VSS NB

* RECEIVER
* 0.8 mA on 500 ohm gives 0.4 V of swing with the input pair fully switched
xqrp XN CLKP ERX VSS npn13G2 Nx=1
xqrn XP CLKN ERX VSS npn13G2 Nx=1
xmrx ERX NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=8 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xrxp VCC XP VSS rppd w=2u l=3.72u
xrxn VCC XN VSS rppd w=2u l=3.72u

* RECEIVER FOLLOWERS
* 1 mA each drives the bases of the four tree pairs, 30 fF for the route to them
xqep VCC XP LP VSS npn13G2 Nx=2
xqen VCC XN LN VSS npn13G2 Nx=2
xmlp LP NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmln LN NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
cwlp LP VSS 30f
cwln LN VSS 30f

* TREE
* Four equal branches of five loads each, the replica taking the twentieth. 1.6 mA on
* 187 ohm gives 0.3 V of swing, and the shared 500 ohm sets the high level 0.8 V below VCC,
* which leaves every clock transistor in the comparators 0.6 to 1.1 V of VCE. The 40 fF
* on each branch is its wire past five comparators.
xrt0 VCC T0 VSS rppd w=4u l=7.57u
xrbp0 T0 BP0 VSS rppd w=4u l=2.75u
xrbn0 T0 BN0 VSS rppd w=4u l=2.75u
xqb0n BN0 LP EB0 VSS npn13G2 Nx=2
xqb0p BP0 LN EB0 VSS npn13G2 Nx=2
xmb0 EB0 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=16 as=3.4p ad=1.9p ps=21.4u pd=10.8u
cwp0 BP0 VSS 40f
cwn0 BN0 VSS 40f

xrt1 VCC T1 VSS rppd w=4u l=7.57u
xrbp1 T1 BP1 VSS rppd w=4u l=2.75u
xrbn1 T1 BN1 VSS rppd w=4u l=2.75u
xqb1n BN1 LP EB1 VSS npn13G2 Nx=2
xqb1p BP1 LN EB1 VSS npn13G2 Nx=2
xmb1 EB1 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=16 as=3.4p ad=1.9p ps=21.4u pd=10.8u
cwp1 BP1 VSS 40f
cwn1 BN1 VSS 40f

xrt2 VCC T2 VSS rppd w=4u l=7.57u
xrbp2 T2 BP2 VSS rppd w=4u l=2.75u
xrbn2 T2 BN2 VSS rppd w=4u l=2.75u
xqb2n BN2 LP EB2 VSS npn13G2 Nx=2
xqb2p BP2 LN EB2 VSS npn13G2 Nx=2
xmb2 EB2 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=16 as=3.4p ad=1.9p ps=21.4u pd=10.8u
cwp2 BP2 VSS 40f
cwn2 BN2 VSS 40f

xrt3 VCC T3 VSS rppd w=4u l=7.57u
xrbp3 T3 BP3 VSS rppd w=4u l=2.75u
xrbn3 T3 BN3 VSS rppd w=4u l=2.75u
xqb3n BN3 LP EB3 VSS npn13G2 Nx=2
xqb3p BP3 LN EB3 VSS npn13G2 Nx=2
xmb3 EB3 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=16 as=3.4p ad=1.9p ps=21.4u pd=10.8u
cwp3 BP3 VSS 40f
cwn3 BN3 VSS 40f

* TAPS
* the wire from each branch to its comparators
xtp0 BP0 CKP0 VSS rppd w=10u l=0.48u
xtn0 BN0 CKN0 VSS rppd w=10u l=0.48u
xtp1 BP0 CKP1 VSS rppd w=10u l=0.48u
xtn1 BN0 CKN1 VSS rppd w=10u l=0.48u
xtp2 BP0 CKP2 VSS rppd w=10u l=0.48u
xtn2 BN0 CKN2 VSS rppd w=10u l=0.48u
xtp3 BP0 CKP3 VSS rppd w=10u l=0.48u
xtn3 BN0 CKN3 VSS rppd w=10u l=0.48u
xtp4 BP0 CKP4 VSS rppd w=10u l=0.48u
xtn4 BN0 CKN4 VSS rppd w=10u l=0.48u

xtp5 BP1 CKP5 VSS rppd w=10u l=0.48u
xtn5 BN1 CKN5 VSS rppd w=10u l=0.48u
xtp6 BP1 CKP6 VSS rppd w=10u l=0.48u
xtn6 BN1 CKN6 VSS rppd w=10u l=0.48u
xtp7 BP1 CKP7 VSS rppd w=10u l=0.48u
xtn7 BN1 CKN7 VSS rppd w=10u l=0.48u
xtp8 BP1 CKP8 VSS rppd w=10u l=0.48u
xtn8 BN1 CKN8 VSS rppd w=10u l=0.48u
xtp9 BP1 CKP9 VSS rppd w=10u l=0.48u
xtn9 BN1 CKN9 VSS rppd w=10u l=0.48u

xtp10 BP2 CKP10 VSS rppd w=10u l=0.48u
xtn10 BN2 CKN10 VSS rppd w=10u l=0.48u
xtp11 BP2 CKP11 VSS rppd w=10u l=0.48u
xtn11 BN2 CKN11 VSS rppd w=10u l=0.48u
xtp12 BP2 CKP12 VSS rppd w=10u l=0.48u
xtn12 BN2 CKN12 VSS rppd w=10u l=0.48u
xtp13 BP2 CKP13 VSS rppd w=10u l=0.48u
xtn13 BN2 CKN13 VSS rppd w=10u l=0.48u
xtp14 BP2 CKP14 VSS rppd w=10u l=0.48u
xtn14 BN2 CKN14 VSS rppd w=10u l=0.48u

xtp15 BP3 CKP15 VSS rppd w=10u l=0.48u
xtn15 BN3 CKN15 VSS rppd w=10u l=0.48u
xtp16 BP3 CKP16 VSS rppd w=10u l=0.48u
xtn16 BN3 CKN16 VSS rppd w=10u l=0.48u
xtp17 BP3 CKP17 VSS rppd w=10u l=0.48u
xtn17 BN3 CKN17 VSS rppd w=10u l=0.48u
xtp18 BP3 CKP18 VSS rppd w=10u l=0.48u
xtn18 BN3 CKN18 VSS rppd w=10u l=0.48u
xtpr BP3 RCP VSS rppd w=10u l=0.48u
xtnr BN3 RCN VSS rppd w=10u l=0.48u

* DCLK REPLICA
* A clock pair like the comparator's slave pair steers 400 uA between two fixed transistors,
* so RN falls after each rising clock edge as a slave node does after a decision. The
* second pair copies the comparator's other clock pair, so the branch sees the same load.
xqxp EXT RCP EX VSS npn13G2 Nx=1
xqxn EXH RCN EX VSS npn13G2 Nx=1
xmx EX NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xrkt EXT EX VSS rppd w=0.5u l=77.7u
xrkh EXH EX VSS rppd w=0.5u l=77.7u
xqyp YC RCP EY VSS npn13G2 Nx=1
xqyn YC RCN EY VSS npn13G2 Nx=1
xmy EY NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xry VCC YC VSS rppd w=1u l=13.4u
* 0.7 V on xry holds the dummy pair below 1.35 V of VCE

* replica slave, 400 uA on 950 ohm as in the comparator
xqt RN VCC EXT VSS npn13G2 Nx=1
xqh RP VCC EXH VSS npn13G2 Nx=1
xrrp VCC RP VSS rppd w=2u l=7.19u
xrrn VCC RN VSS rppd w=2u l=7.19u

* replica followers, level shift and output pair, copied from the comparator
xqfp VCC RP FP VSS npn13G2 Nx=1
xqfn VCC RN FN VSS npn13G2 Nx=1
xrgp FP GP VSS rppd w=1u l=9.54u
xrgn FN GN VSS rppd w=1u l=9.54u
xcgp FP GP cap_cmim w=26u l=26u
xcgn FN GN cap_cmim w=26u l=26u
xmfp GP NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmfn GN NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xmop DOUTP GN PS PS sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xmon DOUTN GP PS PS sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xrtail VCC PS VSS rppd w=2u l=13.8u

* WIRE LOADS
cwop DOUTP VSS 15f
cwon DOUTN VSS 15f
cwgp GP VSS 3f
cwgn GN VSS 3f
.ends clock_buffer
