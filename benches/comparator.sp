comparator resolve bench
* One comparator on slot 0 of its clock buffer, with the other 18 slots loaded by idle
* comparators holding a fixed decision. The input comes from 200 ohm a side at a ring-like
* common mode. After a full-scale decision the input steps to 1 mV of the opposite sign,
* once each way, and the delay from the latching edge at the comparator to the cml2cmos
* output at 10 % or 90 % of VDDL is measured.

* SUPPLIES
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* BIAS
* the converter's own bias block
xbias vcc 0 nb ns nptat bias

* From an all-zero start the HBTs' self-heating nodes stall Newton, and the bias core is hard
* to find when cold, so NB gets the converter's nodeset.
.include operating_point.inc
.nodeset v(nb)={sink_gate}

* CLOCK
* 1 GHz, common mode VCC - 0.4 V, 0.2 V a side, 30 ps edges, 50 ohm per side
vclkp clkp0 0 pulse({vdd-0.6} {vdd-0.2} 0.5n 30p 30p 470p 1n)
vclkn clkn0 0 pulse({vdd-0.2} {vdd-0.6} 0.5n 30p 30p 470p 1n)
rclkp clkp0 clkp 50
rclkn clkn0 clkn 50
xcb clkp clkn ckp0 ckp1 ckp2 ckp3 ckp4 ckp5 ckp6 ckp7 ckp8 ckp9 ckp10 ckp11 ckp12 ckp13 ckp14 ckp15 ckp16 ckp17 ckp18 ckn0 ckn1 ckn2 ckn3 ckn4 ckn5 ckn6 ckn7 ckn8 ckn9 ckn10 ckn11 ckn12 ckn13 ckn14 ckn15 ckn16 ckn17 ckn18 doutp doutn vcc 0 nb clock_buffer
xld doutn doutp dclk vddl 0 cml2cmos

* INPUT
* -0.5 mV, then +500 mV sampled at the second edge, -1 mV at the third, -500 mV at the
* fourth and +1 mV at the fifth. Each change comes just after a latching edge. The first
* sample is small because the operating point holds it forever, and a large one would leave
* a thermal offset in the preamp and track pair that lasts for several samples.
vinp inp0 0 pwl(0 {vdd-0.45025} 0.6n {vdd-0.45025} 0.63n {vdd-0.2} 1.6n {vdd-0.2} 1.63n {vdd-0.4505} 2.6n {vdd-0.4505} 2.63n {vdd-0.7} 3.6n {vdd-0.7} 3.63n {vdd-0.4495})
vinn inn0 0 pwl(0 {vdd-0.44975} 0.6n {vdd-0.44975} 0.63n {vdd-0.7} 1.6n {vdd-0.7} 1.63n {vdd-0.4495} 2.6n {vdd-0.4495} 2.63n {vdd-0.2} 3.6n {vdd-0.2} 3.63n {vdd-0.4505})
rinp inp0 inp 200
rinn inn0 inn 200

* DEVICE UNDER TEST
xc0 inp inn ckp0 ckn0 outp0 outn0 vcc 0 nb comparator
xl0 outp0 outn0 out vddl 0 cml2cmos
* the encoder's flop pin and route, as on every comparator output of the top level
cout out 0 10f

* IDLE COMPARATORS
vqp qp0 0 {vdd-0.44}
vqn qn0 0 {vdd-0.46}
rqp qp0 qp 20
rqn qn0 qn 20
xc1 qp qn ckp1 ckn1 op1 on1 vcc 0 nb comparator
xl1 op1 on1 o1 vddl 0 cml2cmos
xc2 qp qn ckp2 ckn2 op2 on2 vcc 0 nb comparator
xl2 op2 on2 o2 vddl 0 cml2cmos
xc3 qp qn ckp3 ckn3 op3 on3 vcc 0 nb comparator
xl3 op3 on3 o3 vddl 0 cml2cmos
xc4 qp qn ckp4 ckn4 op4 on4 vcc 0 nb comparator
xl4 op4 on4 o4 vddl 0 cml2cmos
xc5 qp qn ckp5 ckn5 op5 on5 vcc 0 nb comparator
xl5 op5 on5 o5 vddl 0 cml2cmos
xc6 qp qn ckp6 ckn6 op6 on6 vcc 0 nb comparator
xl6 op6 on6 o6 vddl 0 cml2cmos
xc7 qp qn ckp7 ckn7 op7 on7 vcc 0 nb comparator
xl7 op7 on7 o7 vddl 0 cml2cmos
xc8 qp qn ckp8 ckn8 op8 on8 vcc 0 nb comparator
xl8 op8 on8 o8 vddl 0 cml2cmos
xc9 qp qn ckp9 ckn9 op9 on9 vcc 0 nb comparator
xl9 op9 on9 o9 vddl 0 cml2cmos
xc10 qp qn ckp10 ckn10 op10 on10 vcc 0 nb comparator
xl10 op10 on10 o10 vddl 0 cml2cmos
xc11 qp qn ckp11 ckn11 op11 on11 vcc 0 nb comparator
xl11 op11 on11 o11 vddl 0 cml2cmos
xc12 qp qn ckp12 ckn12 op12 on12 vcc 0 nb comparator
xl12 op12 on12 o12 vddl 0 cml2cmos
xc13 qp qn ckp13 ckn13 op13 on13 vcc 0 nb comparator
xl13 op13 on13 o13 vddl 0 cml2cmos
xc14 qp qn ckp14 ckn14 op14 on14 vcc 0 nb comparator
xl14 op14 on14 o14 vddl 0 cml2cmos
xc15 qp qn ckp15 ckn15 op15 on15 vcc 0 nb comparator
xl15 op15 on15 o15 vddl 0 cml2cmos
xc16 qp qn ckp16 ckn16 op16 on16 vcc 0 nb comparator
xl16 op16 on16 o16 vddl 0 cml2cmos
xc17 qp qn ckp17 ckn17 op17 on17 vcc 0 nb comparator
xl17 op17 on17 o17 vddl 0 cml2cmos
xc18 qp qn ckp18 ckn18 op18 on18 vcc 0 nb comparator
xl18 op18 on18 o18 vddl 0 cml2cmos

.control
* one thread a run; ngspice would start two
set num_threads=1
save v(ckp0) v(ckn0) v(out) v(vcc) v(vddl) v(xc0.ps) v(outp0) v(outn0)
+ v(xc0.mp) v(xc0.mn) v(xc0.eml) v(xc0.etr) v(xc0.sp) v(xc0.sn) v(xc0.esl) v(xc0.est)
+ v(ckp1) v(ckn1) v(ckp2) v(ckn2) v(ckp3) v(ckn3) v(ckp4) v(ckn4) v(ckp5) v(ckn5) v(ckp6) v(ckn6) v(ckp7) v(ckn7) v(ckp8) v(ckn8) v(ckp9) v(ckn9) v(ckp10) v(ckn10) v(ckp11) v(ckn11) v(ckp12) v(ckn12) v(ckp13) v(ckn13) v(ckp14) v(ckn14) v(ckp15) v(ckn15) v(ckp16) v(ckn16) v(ckp17) v(ckn17) v(ckp18) v(ckn18)
tran 1p 5.3n

* resolve time, each sign after the opposite full-scale decision
let ckd = v(ckp0) - v(ckn0)
let vlo = 0.1*v(vddl)[0]
let vhi = 0.9*v(vddl)[0]
let edge_fall = -1
let edge_rise = -1
let out_fall = -1
let out_rise = -1
meas tran edge_fall when ckd=0 rise=1 from=2.4n
meas tran out_fall when v(out)=$&vlo fall=1 from=2.5n
meas tran edge_rise when ckd=0 rise=1 from=4.4n
meas tran out_rise when v(out)=$&vhi rise=1 from=4.5n
if edge_fall < 0 or out_fall < 0 or edge_rise < 0 or out_rise < 0
  echo "error: a clock edge or output crossing was not found"
  quit 1
end
let resolve_fall_ps = (out_fall - edge_fall)*1e12
let resolve_rise_ps = (out_rise - edge_rise)*1e12
let resolve_ps = max(resolve_fall_ps, resolve_rise_ps)
if resolve_fall_ps > 900 or resolve_rise_ps > 900
  echo "error: the output did not follow the decision in the cycle after the edge"
  quit 1
end

* output pair tail and headroom of every transistor in the two latches
let tail_vsd = v(vcc) - v(xc0.ps)
let vce_q3 = v(xc0.mp) - v(xc0.eml)
let vce_q4 = v(xc0.mn) - v(xc0.eml)
let vce_q17 = v(xc0.mn) - v(xc0.etr)
let vce_q18 = v(xc0.mp) - v(xc0.etr)
let vce_q5 = v(xc0.sn) - v(xc0.est)
let vce_q6 = v(xc0.sp) - v(xc0.est)
let vce_q7 = v(xc0.sp) - v(xc0.esl)
let vce_q8 = v(xc0.sn) - v(xc0.esl)
let tail_vsd_v = -1
meas tran tail_vsd_v min tail_vsd from=0.3n
let min_latch_vce_v = 10
foreach q 3 4 17 18 5 6 7 8
  let vce = -1
  meas tran vce min vce_q$q from=0.3n
  if vce < -0.5
    echo "error: no latch VCE for q$q"
    quit 1
  end
  let min_latch_vce_v = min(min_latch_vce_v, vce)
end

* cml2cmos load levels, settled after the +500 mV and -500 mV decisions
let p_on = -1
let n_off = -1
let n_on = -1
let p_off = -1
let p_max = -1
let n_max = -1
meas tran p_on find v(outp0) at=2.45n
meas tran n_off find v(outn0) at=2.45n
meas tran n_on find v(outn0) at=4.45n
meas tran p_off find v(outp0) at=4.45n
meas tran p_max max v(outp0) from=0.3n
meas tran n_max max v(outn0) from=0.3n
if tail_vsd_v < 0 or p_on < 0 or n_off < 0 or n_on < 0 or p_off < 0 or p_max < 0 or n_max < 0
  echo "error: a level measure failed"
  quit 1
end
let load_on_v = min(p_on, n_on)
let load_off_v = max(n_off, p_off)
let load_max_v = max(p_max, n_max)

* clock skew over the 19 comparators at the edge near 2.5 ns
let first = 1
let last = 0
let k = 0
while k < 19
  let edge = -1
  meas tran edge when v(ckp$&k)=v(ckn$&k) rise=1 from=2.4n
  if edge < 0
    echo "error: no clock edge at comparator $&k"
    quit 1
  end
  let first = min(first, edge)
  let last = max(last, edge)
  let k = k + 1
end
let clock_skew_ps = (last - first)*1e12

print resolve_fall_ps resolve_rise_ps resolve_ps
print tail_vsd_v min_latch_vce_v
print load_on_v load_off_v load_max_v
print clock_skew_ps

* ANALYSIS TIME
rusage time
.endc
.end
