comparator timing bench
* One comparator and the DCLK replica, each through its cml2cmos, on the real clock buffer
* with the other slots loaded by idle comparators. Each 0.1 mV decision follows a
* full-scale one of the other sign, and each is followed by a full-scale reversal, so the
* data change after the slowest regeneration and after fast ones. Setup is taken from the
* last data crossing after a slow decision to the next DCLK rising edge, hold from a DCLK
* rising edge to the data change after the following fast decision.
*
* The first sample is only -0.5 mV. The operating point holds it forever, and a larger one
* would heat one side of the preamp and track pair enough to offset the 0.1 mV samples,
* because the HBT model's thermal time constant is 4.9 ns.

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
cdclk dclk 0 10f

* INPUT
* -0.5 mV, then +500 mV, -0.1 mV, +500 mV, -500 mV, +0.1 mV and -500 mV, sample k latched
* at the edge near k + 0.56 ns. Each change comes just after a latching edge.
vinp inp0 0 pwl(0 {vdd-0.45-0.00025} 0.6n {vdd-0.45-0.00025} 0.63n {vdd-0.45+0.25} 1.6n {vdd-0.45+0.25} 1.63n {vdd-0.45-5e-05} 2.6n {vdd-0.45-5e-05} 2.63n {vdd-0.45+0.25} 3.6n {vdd-0.45+0.25} 3.63n {vdd-0.45-0.25} 4.6n {vdd-0.45-0.25} 4.63n {vdd-0.45+5e-05} 5.6n {vdd-0.45+5e-05} 5.63n {vdd-0.45-0.25} 7.6n {vdd-0.45-0.25})
vinn inn0 0 pwl(0 {vdd-0.45+0.00025} 0.6n {vdd-0.45+0.00025} 0.63n {vdd-0.45-0.25} 1.6n {vdd-0.45-0.25} 1.63n {vdd-0.45+5e-05} 2.6n {vdd-0.45+5e-05} 2.63n {vdd-0.45-0.25} 3.6n {vdd-0.45-0.25} 3.63n {vdd-0.45+0.25} 4.6n {vdd-0.45+0.25} 4.63n {vdd-0.45-5e-05} 5.6n {vdd-0.45-5e-05} 5.63n {vdd-0.45+0.25} 7.6n {vdd-0.45+0.25})
rinp inp0 inp 200
rinn inn0 inn 200

* DEVICE UNDER TEST
xc0 inp inn ckp0 ckn0 outp0 outn0 vcc 0 nb comparator
xl0 outp0 outn0 data vddl 0 cml2cmos
* the encoder's flop pin and route, as on the top level's comparator outputs and DCLK
cdata data 0 10f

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
save v(ckp0) v(ckn0) v(data) v(dclk) v(vddl)
tran 1p 7.6n

let ckd = v(ckp0) - v(ckn0)
let vmid = 0.5*v(vddl)[0]

* latching edges at the comparator
foreach k 2 3 4 5 6 7
  let start = ($k - 0.6)*1e-9
  let e$k = -1
  meas tran e$k when ckd=0 rise=1 from=$&start
end
if e2 < 0 or e3 < 0 or e4 < 0 or e5 < 0 or e6 < 0 or e7 < 0
  echo "error: a latching edge was not found"
  quit 1
end

* setup after the slow decisions, -0.1 mV at the third edge and +0.1 mV at the sixth
let setup_ps = 1e6
foreach k 3 6
  let edge = e$k
  let window = edge + 0.95e-9
  let before = -10
  let after = -10
  let settle = -1
  let next = -1
  meas tran before find v(data) at=$&edge
  meas tran after find v(data) at=$&window
  meas tran settle when v(data)=$&vmid cross=LAST from=$&edge to=$&window
  if before < -5 or after < -5 or abs(after - before) < vmid or settle < 0
    echo "error: the data did not change after the slow decision at edge $k"
    quit 1
  end
  meas tran next when v(dclk)=$&vmid rise=1 from=$&settle
  if next < 0
    echo "error: no DCLK rising edge after the data settled from edge $k"
    quit 1
  end
  let setup_ps = min(setup_ps, (next - settle)*1e12)
end

* hold before the data changes after the fast decisions at edges 2, 4, 5 and 7
let hold_ps = 1e6
foreach k 2 4 5 7
  let edge = e$k
  let window = edge + 0.95e-9
  let start = edge - 0.9e-9
  let before = -10
  let after = -10
  let change = -1
  let dclk_rise = -1
  meas tran before find v(data) at=$&edge
  meas tran after find v(data) at=$&window
  meas tran change when v(data)=$&vmid cross=1 from=$&edge
  meas tran dclk_rise when v(dclk)=$&vmid rise=1 from=$&start
  if before < -5 or after < -5 or abs(after - before) < vmid or change < 0 or dclk_rise < 0
    echo "error: no data change or DCLK edge around the fast decision at edge $k"
    quit 1
  end
  let hold_ps = min(hold_ps, (change - dclk_rise)*1e12)
end

print setup_ps hold_ps

* ANALYSIS TIME
rusage time
.endc
.end
