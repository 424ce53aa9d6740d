quafold ramp: 128 samples over the full scale, x = 0 to 64 at 1 GS/s, encoder in d_cosim
.include ../spice/quafold.sp

.param cm={vdd-0.4}
.param lsb=15.625m
.param t0=6n
.param tramp=128n

* SUPPLIES
VCC vcc 0 {vdd}
VDDL vddl 0 {vddl}

* INPUT
* both sides through 50 ohm; x runs from exactly 0 to 64 between t0 and t0 + tramp, so the samples on the
* CLKP edges at 0.5 ns + k fall at x = 0.25, 0.75, ... 63.75, two a code at its quarter points
* The operating point is found at mid-scale, where it converges at every corner, and the input then
* moves to x = 0 in the first nanosecond, long before reset ends and the first sample counts.
VINP inp_src 0 PWL(0 {cm} 1n {cm-32*lsb/2} {t0} {cm-32*lsb/2} {t0+tramp} {cm+32*lsb/2} {t0+tramp+20n} {cm+32*lsb/2})
VINN inn_src 0 PWL(0 {cm} 1n {cm+32*lsb/2} {t0} {cm+32*lsb/2} {t0+tramp} {cm-32*lsb/2} {t0+tramp+20n} {cm-32*lsb/2})
RINP inp_src inp 50
RINN inn_src inn 50

* CLOCK
* 1 GHz, 30 ps edges; the latching edge is CLKP rising, at 0.5 ns + k ns
VCLKP clkp_src 0 PULSE({cm-0.2} {cm+0.2} 0.485n 30p 30p 470p 1n)
VCLKN clkn_src 0 PULSE({cm+0.2} {cm-0.2} 0.485n 30p 30p 470p 1n)
RCLKP clkp_src clkp 50
RCLKN clkn_src clkn 50

* RESET
VRST rst_n 0 PWL(0 0 2n 0 2.03n {vddl})

* TRIM
* every folder at code 7, which trims nothing
RTRIM0_0 vddl trim0_0 100
RTRIM0_1 vddl trim0_1 100
RTRIM0_2 vddl trim0_2 100
RTRIM0_3 0 trim0_3 100
RTRIM1_0 vddl trim1_0 100
RTRIM1_1 vddl trim1_1 100
RTRIM1_2 vddl trim1_2 100
RTRIM1_3 0 trim1_3 100
RTRIM2_0 vddl trim2_0 100
RTRIM2_1 vddl trim2_1 100
RTRIM2_2 vddl trim2_2 100
RTRIM2_3 0 trim2_3 100
RTRIM3_0 vddl trim3_0 100
RTRIM3_1 vddl trim3_1 100
RTRIM3_2 vddl trim3_2 100
RTRIM3_3 0 trim3_3 100

XDUT vcc vddl 0 inp inn clkp clkn rst_n d0 d1 d2 d3 d4 d5 ovr unr dclk
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3 quafold

* LOADS
* one flop pin and a short route on every output
CD0 d0 0 10f
CD1 d1 0 10f
CD2 d2 0 10f
CD3 d3 0 10f
CD4 d4 0 10f
CD5 d5 0 10f
CDOVR ovr 0 10f
CDUNR unr 0 10f
CDCLK dclk 0 10f

.include operating_point.inc
* NS has no nodeset here, unlike the DC decks: with one, ngspice found no operating point at fast_hot.
.nodeset v(xdut.xana.xfront.xring.tp0)={string_top} v(xdut.xana.xfront.xring.tn0)={string_top} v(xdut.xana.xfront.nb)={sink_gate}
.nodeset v(xdut.xana.xfront.xring.xtrim0.rail)={trim_rail} v(xdut.xana.xfront.xring.xtrim0.casc)={trim_casc} v(xdut.xana.xfront.xring.xtrim1.rail)={trim_rail} v(xdut.xana.xfront.xring.xtrim1.casc)={trim_casc} v(xdut.xana.xfront.xring.xtrim2.rail)={trim_rail} v(xdut.xana.xfront.xring.xtrim2.casc)={trim_casc} v(xdut.xana.xfront.xring.xtrim3.rail)={trim_rail} v(xdut.xana.xfront.xring.xtrim3.casc)={trim_casc}
* KLU needs the shunts to get through the operating point at every corner; it cut the step time by a third.
* The trapezoidal rule at 10 ps and reltol 1e-3 takes under half the steps of Gear at 5 ps and 1e-4. Gear at
* 10 ps lost its step 60 ps into the run at fast_hot, and the trapezoidal rule did the same 50 ps in at tt
* unless the print step is 0.1 ps, from which ngspice takes its first step.
.options method=trap reltol=1e-3 klu rshunt=3e8
.tran 0.1p 142n 0 10p

.meas tran ivcc avg i(VCC) from=6n to=134n
.meas tran analog_power_mw param='-ivcc*vdd*1000'
* only the samples taken while the ramp runs are counted
.meas tran ramp_begin param='t0'
.meas tran ramp_end param='t0+tramp'

.control
* one thread a run; ngspice would start two
set num_threads=1
save i(vcc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) v(unr) v(dclk) v(rst_n) v(clkp) v(clkn)
run
wrdata ramp_out.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(ovr) v(unr) v(dclk) v(rst_n) v(clkp)-v(clkn)
rusage time
rusage accept
* batch mode would run the netlist's analysis again after this block
quit
.endc
