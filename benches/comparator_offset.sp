comparator offset bench
* The 19 comparators of the converter on their clock buffer, clock held with the masters tracking,
* each fed through 200 ohm a side from one differential ramp at a ring-like common mode. Mismatch is
* drawn for every device, so the 19 offsets are 19 samples of one die. The offset is the input at
* which the master's outputs cross while it tracks, so it holds the preamp and the track pair. The
* latch pair's own offset is divided by the track gain and is left out.

* SUPPLIES
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* BIAS
xbias vcc 0 nb ns nptat bias
.include operating_point.inc
.nodeset v(nb)={sink_gate}

* CLOCK
* held low through 50 ohm, so every master tracks
vclkp clkp0 0 {vdd-0.6}
vclkn clkn0 0 {vdd-0.2}
rclkp clkp0 clkp 50
rclkn clkn0 clkn 50
xcb clkp clkn ckp0 ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 ckp8 ckp9 ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckp17 ckp18 ckn0 ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 ckn17 ckn18 doutp doutn vcc 0 nb clock_buffer
xld doutn doutp dclk vddl 0 cml2cmos

* INPUT
* From a balanced start, -40 to +40 mV at 2.7 mV a microsecond, static for circuits that settle in
* nanoseconds. At slow_hot the 19 offsets of a die have up to 6 mV sigma, and a range of +-15 mV lost
* one comparator of 19 on 3 of 16 dies. The balanced start found the operating point on 13 of 16 dies
* at slow_hot, and a start at -40 mV on 11.
vdp dp 0 pwl(0 {vdd-0.45} 1u {vdd-0.47} 2u {vdd-0.47} 32u {vdd-0.43})
vdn dn 0 pwl(0 {vdd-0.45} 1u {vdd-0.43} 2u {vdd-0.43} 32u {vdd-0.47})
rp0 dp ip0 200
rn0 dn in0 200
xc0 ip0 in0 ckp0 ckn0 op0 on0 vcc 0 nb comparator
xl0 op0 on0 o0 vddl 0 cml2cmos
rp1 dp ip1 200
rn1 dn in1 200
xc1 ip1 in1 ckp1 ckn1 op1 on1 vcc 0 nb comparator
xl1 op1 on1 o1 vddl 0 cml2cmos
rp2 dp ip2 200
rn2 dn in2 200
xc2 ip2 in2 ckp2 ckn2 op2 on2 vcc 0 nb comparator
xl2 op2 on2 o2 vddl 0 cml2cmos
rp3 dp ip3 200
rn3 dn in3 200
xc3 ip3 in3 ckp3 ckn3 op3 on3 vcc 0 nb comparator
xl3 op3 on3 o3 vddl 0 cml2cmos
rp4 dp ip4 200
rn4 dn in4 200
xc4 ip4 in4 ckp4 ckn4 op4 on4 vcc 0 nb comparator
xl4 op4 on4 o4 vddl 0 cml2cmos
rp5 dp ip5 200
rn5 dn in5 200
xc5 ip5 in5 ckp5 ckn5 op5 on5 vcc 0 nb comparator
xl5 op5 on5 o5 vddl 0 cml2cmos
rp6 dp ip6 200
rn6 dn in6 200
xc6 ip6 in6 ckp6 ckn6 op6 on6 vcc 0 nb comparator
xl6 op6 on6 o6 vddl 0 cml2cmos
rp7 dp ip7 200
rn7 dn in7 200
xc7 ip7 in7 ckp7 ckn7 op7 on7 vcc 0 nb comparator
xl7 op7 on7 o7 vddl 0 cml2cmos
rp8 dp ip8 200
rn8 dn in8 200
xc8 ip8 in8 ckp8 ckn8 op8 on8 vcc 0 nb comparator
xl8 op8 on8 o8 vddl 0 cml2cmos
rp9 dp ip9 200
rn9 dn in9 200
xc9 ip9 in9 ckp9 ckn9 op9 on9 vcc 0 nb comparator
xl9 op9 on9 o9 vddl 0 cml2cmos
rp10 dp ip10 200
rn10 dn in10 200
xc10 ip10 in10 ckp10 ckn10 op10 on10 vcc 0 nb comparator
xl10 op10 on10 o10 vddl 0 cml2cmos
rp11 dp ip11 200
rn11 dn in11 200
xc11 ip11 in11 ckp11 ckn11 op11 on11 vcc 0 nb comparator
xl11 op11 on11 o11 vddl 0 cml2cmos
rp12 dp ip12 200
rn12 dn in12 200
xc12 ip12 in12 ckp12 ckn12 op12 on12 vcc 0 nb comparator
xl12 op12 on12 o12 vddl 0 cml2cmos
rp13 dp ip13 200
rn13 dn in13 200
xc13 ip13 in13 ckp13 ckn13 op13 on13 vcc 0 nb comparator
xl13 op13 on13 o13 vddl 0 cml2cmos
rp14 dp ip14 200
rn14 dn in14 200
xc14 ip14 in14 ckp14 ckn14 op14 on14 vcc 0 nb comparator
xl14 op14 on14 o14 vddl 0 cml2cmos
rp15 dp ip15 200
rn15 dn in15 200
xc15 ip15 in15 ckp15 ckn15 op15 on15 vcc 0 nb comparator
xl15 op15 on15 o15 vddl 0 cml2cmos
rp16 dp ip16 200
rn16 dn in16 200
xc16 ip16 in16 ckp16 ckn16 op16 on16 vcc 0 nb comparator
xl16 op16 on16 o16 vddl 0 cml2cmos
rp17 dp ip17 200
rn17 dn in17 200
xc17 ip17 in17 ckp17 ckn17 op17 on17 vcc 0 nb comparator
xl17 op17 on17 o17 vddl 0 cml2cmos
rp18 dp ip18 200
rn18 dn in18 200
xc18 ip18 in18 ckp18 ckn18 op18 on18 vcc 0 nb comparator
xl18 op18 on18 o18 vddl 0 cml2cmos

* master outputs, brought to the top so the loop below can name them
bm0 dm0 0 v = v(xc0.mp) - v(xc0.mn)
bm1 dm1 0 v = v(xc1.mp) - v(xc1.mn)
bm2 dm2 0 v = v(xc2.mp) - v(xc2.mn)
bm3 dm3 0 v = v(xc3.mp) - v(xc3.mn)
bm4 dm4 0 v = v(xc4.mp) - v(xc4.mn)
bm5 dm5 0 v = v(xc5.mp) - v(xc5.mn)
bm6 dm6 0 v = v(xc6.mp) - v(xc6.mn)
bm7 dm7 0 v = v(xc7.mp) - v(xc7.mn)
bm8 dm8 0 v = v(xc8.mp) - v(xc8.mn)
bm9 dm9 0 v = v(xc9.mp) - v(xc9.mn)
bm10 dm10 0 v = v(xc10.mp) - v(xc10.mn)
bm11 dm11 0 v = v(xc11.mp) - v(xc11.mn)
bm12 dm12 0 v = v(xc12.mp) - v(xc12.mn)
bm13 dm13 0 v = v(xc13.mp) - v(xc13.mn)
bm14 dm14 0 v = v(xc14.mp) - v(xc14.mn)
bm15 dm15 0 v = v(xc15.mp) - v(xc15.mn)
bm16 dm16 0 v = v(xc16.mp) - v(xc16.mn)
bm17 dm17 0 v = v(xc17.mp) - v(xc17.mn)
bm18 dm18 0 v = v(xc18.mp) - v(xc18.mn)

* Every slave latch holds while the clock is static; a nodeset picks one state for each, on both its
* nodes: on the earlier deck's +-15 mV ramp, 11 of 16 dies at slow_hot found their operating point
* with SP alone, and 13 with both.
.nodeset v(xc0.sn)={vdd-0.4} v(xc1.sn)={vdd-0.4} v(xc2.sn)={vdd-0.4} v(xc3.sn)={vdd-0.4} v(xc4.sn)={vdd-0.4} v(xc5.sn)={vdd-0.4} v(xc6.sn)={vdd-0.4} v(xc7.sn)={vdd-0.4} v(xc8.sn)={vdd-0.4} v(xc9.sn)={vdd-0.4} v(xc10.sn)={vdd-0.4} v(xc11.sn)={vdd-0.4} v(xc12.sn)={vdd-0.4} v(xc13.sn)={vdd-0.4} v(xc14.sn)={vdd-0.4} v(xc15.sn)={vdd-0.4} v(xc16.sn)={vdd-0.4} v(xc17.sn)={vdd-0.4} v(xc18.sn)={vdd-0.4}
.nodeset v(xc0.sp)={vdd} v(xc1.sp)={vdd} v(xc2.sp)={vdd} v(xc3.sp)={vdd} v(xc4.sp)={vdd} v(xc5.sp)={vdd} v(xc6.sp)={vdd} v(xc7.sp)={vdd} v(xc8.sp)={vdd} v(xc9.sp)={vdd} v(xc10.sp)={vdd} v(xc11.sp)={vdd} v(xc12.sp)={vdd} v(xc13.sp)={vdd} v(xc14.sp)={vdd} v(xc15.sp)={vdd} v(xc16.sp)={vdd} v(xc17.sp)={vdd} v(xc18.sp)={vdd}

.options method=gear reltol=1e-4 klu rshunt=3e8
.control
* one thread a run; ngspice would start two
set num_threads=1
save v(dp) v(dn) v(dm0) v(dm1) v(dm2) v(dm3) v(dm4) v(dm5) v(dm6) v(dm7) v(dm8) v(dm9) v(dm10) v(dm11) v(dm12) v(dm13) v(dm14) v(dm15) v(dm16) v(dm17) v(dm18)
tran 0.1u 32u 0 0.1u
let vd = v(dp) - v(dn)

* input at each master's crossing
let offsets = vector(19)
let k = 0
while k < 19
  let crossing = -1
  meas tran crossing when v(dm$&k)=0 cross=1 from=2u
  if crossing < 0
    echo "error: the master of comparator $&k never crosses between -40 and +40 mV"
    quit 1
  end
  let input = 0
  meas tran input find vd at=crossing
  let offsets[k] = input*1e3
  let k = k + 1
end
let offset_mean_mv = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv)*(offsets - offset_mean_mv))*19/18)
let offset_worst_mv = vecmax(abs(offsets))
print offsets
print offset_mean_mv offset_sigma_mv offset_worst_mv

* ANALYSIS TIME
rusage time
.endc
.end
