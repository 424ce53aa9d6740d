.subckt fold_tails TPRE0 TPRE1 TPRE2 TPRE3 TPRE4 TPRE5 TPRE6 TPRE7 TPRE8 TPRE9 TPRE10 TPRE11 TPRE12 TPRE13 TPRE14 TPRE15 TPRE16 TPRE17 TPRE18 TPREX
+ TFOLD0 TFOLD1 TFOLD2 TFOLD3 TFOLD4 TFOLD5 TFOLD6 TFOLD7 TFOLD8 TFOLD9 TFOLD10 TFOLD11 TFOLD12 TFOLD13 TFOLD14 TFOLD15 TFOLD16 TFOLD17 TFOLD18 TFOLDX
+ VSS NB

* PREAMP TAILS
* six 100 uA unit sinks, 0.6 mA a preamp
XP0 TPRE0 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP1 TPRE1 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP2 TPRE2 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP3 TPRE3 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP4 TPRE4 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP5 TPRE5 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP6 TPRE6 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP7 TPRE7 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP8 TPRE8 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP9 TPRE9 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP10 TPRE10 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP11 TPRE11 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP12 TPRE12 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP13 TPRE13 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP14 TPRE14 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP15 TPRE15 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP16 TPRE16 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP17 TPRE17 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XP18 TPRE18 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XPX TPREX NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=6 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* FOLDING TAILS
* ten unit sinks, 1 mA a folding pair
XF0 TFOLD0 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF1 TFOLD1 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF2 TFOLD2 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF3 TFOLD3 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF4 TFOLD4 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF5 TFOLD5 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF6 TFOLD6 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF7 TFOLD7 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF8 TFOLD8 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF9 TFOLD9 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF10 TFOLD10 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF11 TFOLD11 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF12 TFOLD12 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF13 TFOLD13 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF14 TFOLD14 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF15 TFOLD15 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF16 TFOLD16 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF17 TFOLD17 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XF18 TFOLD18 NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XFX TFOLDX NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u
.ends fold_tails
