.subckt ref_string TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 VSS NS

* segments
* tap 0 is the top, driven by the input follower; taps 0 and 18 lie one segment beyond the full scale
* 18 x 4 ohm at 7.8 mA gives 31.25 mV a segment, 2 LSB
XR1 TAP0 TAP1 VSS rppd w=60u l=0.611u
XR2 TAP1 TAP2 VSS rppd w=60u l=0.611u
XR3 TAP2 TAP3 VSS rppd w=60u l=0.611u
XR4 TAP3 TAP4 VSS rppd w=60u l=0.611u
XR5 TAP4 TAP5 VSS rppd w=60u l=0.611u
XR6 TAP5 TAP6 VSS rppd w=60u l=0.611u
XR7 TAP6 TAP7 VSS rppd w=60u l=0.611u
XR8 TAP7 TAP8 VSS rppd w=60u l=0.611u
XR9 TAP8 TAP9 VSS rppd w=60u l=0.611u
XR10 TAP9 TAP10 VSS rppd w=60u l=0.611u
XR11 TAP10 TAP11 VSS rppd w=60u l=0.611u
XR12 TAP11 TAP12 VSS rppd w=60u l=0.611u
XR13 TAP12 TAP13 VSS rppd w=60u l=0.611u
XR14 TAP13 TAP14 VSS rppd w=60u l=0.611u
XR15 TAP14 TAP15 VSS rppd w=60u l=0.611u
XR16 TAP15 TAP16 VSS rppd w=60u l=0.611u
XR17 TAP16 TAP17 VSS rppd w=60u l=0.611u
XR18 TAP17 TAP18 VSS rppd w=60u l=0.611u

* string sink
XS TAP18 NS VSS VSS sg13_hv_nmos w=10u l=1u ng=2 m=78 as=3.4p ad=1.9p ps=21.4u pd=10.8u   ; 7.8 mA, 78 unit sinks

* wire loads
CW0 TAP0 VSS 8f                                ; each tap runs about 100 um to its pairs
CW1 TAP1 VSS 8f
CW2 TAP2 VSS 8f
CW3 TAP3 VSS 8f
CW4 TAP4 VSS 8f
CW5 TAP5 VSS 8f
CW6 TAP6 VSS 8f
CW7 TAP7 VSS 8f
CW8 TAP8 VSS 8f
CW9 TAP9 VSS 8f
CW10 TAP10 VSS 8f
CW11 TAP11 VSS 8f
CW12 TAP12 VSS 8f
CW13 TAP13 VSS 8f
CW14 TAP14 VSS 8f
CW15 TAP15 VSS 8f
CW16 TAP16 VSS 8f
CW17 TAP17 VSS 8f
CW18 TAP18 VSS 8f
.ends ref_string
