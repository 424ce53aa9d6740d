.subckt input_buffer IN OUT VCC VSS NB

* follower
* two devices share 8.8 mA so each heats less; self-heating compresses the follower's gain
XRC VCC COL VSS rppd w=40u l=4.38u             ; 30 ohm: VCE under 1.35 V at slow_cold, over 0.5 V at fast_hot
XQA COL IN OUT VSS npn13G2 Nx=8               ; 4.4 mA, 0.55 mA an emitter, about 250 GHz in the fT table
XQB COL IN OUT VSS npn13G2 Nx=8
XS OUT NB VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; 1 mA of its own on top of the string's 7.8 mA

* wire loads
CW1 IN VSS 10f                                 ; pad route to the follower
CW2 OUT VSS 15f                                ; emitter to string top
.ends input_buffer
