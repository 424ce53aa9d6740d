trim_dac: trim current on folder loads at codes 0, 7, 8 and 15, VDDL 1.08 and 1.32 V, against its PTAT value

* The bias block and four DACs, one a code, each on a pair of folder loads. The drop over a load is the
* trim current times an rppd, and that current is delta Vbe over the core's rppd, so the resistor
* corner cancels as it does at the folder outputs and the drop scales with T. The loads hang from 0.6 V
* below VCC, where the folder's 2.5 mA puts them, so the cascodes work at the folder outputs' level and
* each drop holds the trim current alone.

vcc vcc 0 {vdd}
vdac vdac 0 {vdd}
vddl vddl 0 1.08
vfold vcc fold 0.6
btk tk 0 v = temper + 273.15 ; kelvin, for the PTAT scaling
rtk tk 0 1k
xbias vcc 0 nb ns nptat bias

* NODESETS
* The bias core is hard to find when cold and its npn13G2 keep their self-heating. RAIL and CASC are
* the trim DACs' own.
.nodeset v(nb)={1.44-0.117*vdd} v(xbias.vbg)=1.04 v(xbias.x)=2.12 v(xbias.c1)=1.0 v(xbias.c2)=1.0
.nodeset v(xbias.xq1.t)=0 v(xbias.xq2.t)=0
.nodeset v(xdac0.rail)=2.3 v(xdac7.rail)=2.3 v(xdac8.rail)=2.3 v(xdac15.rail)=2.3
.nodeset v(xdac0.casc)=2.05 v(xdac7.casc)=2.05 v(xdac8.casc)=2.05 v(xdac15.casc)=2.05

* CODE 0
rt0_0 0 t0_0 100
rt0_1 0 t0_1 100
rt0_2 0 t0_2 100
rt0_3 0 t0_3 100
xrp0 fold p0 0 rppd w=2u l=1.59u
xrn0 fold n0 0 rppd w=2u l=1.59u
xdac0 t0_0 t0_1 t0_2 t0_3 p0 n0 vdac vddl 0 nptat trim_dac

* CODE 7
rt7_0 vddl t7_0 100
rt7_1 vddl t7_1 100
rt7_2 vddl t7_2 100
rt7_3 0 t7_3 100
xrp7 fold p7 0 rppd w=2u l=1.59u
xrn7 fold n7 0 rppd w=2u l=1.59u
xdac7 t7_0 t7_1 t7_2 t7_3 p7 n7 vdac vddl 0 nptat trim_dac

* CODE 8
rt8_0 0 t8_0 100
rt8_1 0 t8_1 100
rt8_2 0 t8_2 100
rt8_3 vddl t8_3 100
xrp8 fold p8 0 rppd w=2u l=1.59u
xrn8 fold n8 0 rppd w=2u l=1.59u
xdac8 t8_0 t8_1 t8_2 t8_3 p8 n8 vdac vddl 0 nptat trim_dac

* CODE 15
* vunit reads the 16 units on p15
rt15_0 vddl t15_0 100
rt15_1 vddl t15_1 100
rt15_2 vddl t15_2 100
rt15_3 vddl t15_3 100
vunit fold f15 0
xrp15 f15 p15 0 rppd w=2u l=1.59u
xrn15 fold n15 0 rppd w=2u l=1.59u
xdac15 t15_0 t15_1 t15_2 t15_3 p15 n15 vdac vddl 0 nptat trim_dac

.control
* one thread a run; ngspice would start two
set num_threads=1

* VDDL = 1.08 V
* drops over p0 n0 p7 n7 p8 n8 p15 in mV; n15 carries no trim current
op
set low = $curplot
let drop = vector(7)
let drop[0] = 1e3 * (v(fold) - v(p0))
let drop[1] = 1e3 * (v(fold) - v(n0))
let drop[2] = 1e3 * (v(fold) - v(p7))
let drop[3] = 1e3 * (v(fold) - v(n7))
let drop[4] = 1e3 * (v(fold) - v(p8))
let drop[5] = 1e3 * (v(fold) - v(n8))
let drop[6] = 1e3 * (v(fold) - v(p15))
let drains = vector(20)
let drains[0] = v(xdac0.cf)
let drains[1] = v(xdac0.c0)
let drains[2] = v(xdac0.c1)
let drains[3] = v(xdac0.c2)
let drains[4] = v(xdac0.c3)
let drains[5] = v(xdac7.cf)
let drains[6] = v(xdac7.c0)
let drains[7] = v(xdac7.c1)
let drains[8] = v(xdac7.c2)
let drains[9] = v(xdac7.c3)
let drains[10] = v(xdac8.cf)
let drains[11] = v(xdac8.c0)
let drains[12] = v(xdac8.c1)
let drains[13] = v(xdac8.c2)
let drains[14] = v(xdac8.c3)
let drains[15] = v(xdac15.cf)
let drains[16] = v(xdac15.c0)
let drains[17] = v(xdac15.c1)
let drains[18] = v(xdac15.c2)
let drains[19] = v(xdac15.c3)
let shift = (drop[6] - drop[0] + drop[1]) / 15
let kelvin = v(tk)
print drop
print drains

* VDDL = 1.32 V
alter vddl dc = 1.32
op
let drop = vector(7)
let drop[0] = 1e3 * (v(fold) - v(p0))
let drop[1] = 1e3 * (v(fold) - v(n0))
let drop[2] = 1e3 * (v(fold) - v(p7))
let drop[3] = 1e3 * (v(fold) - v(n7))
let drop[4] = 1e3 * (v(fold) - v(p8))
let drop[5] = 1e3 * (v(fold) - v(n8))
let drop[6] = 1e3 * (v(fold) - v(p15))
let drains = vector(20)
let drains[0] = v(xdac0.cf)
let drains[1] = v(xdac0.c0)
let drains[2] = v(xdac0.c1)
let drains[3] = v(xdac0.c2)
let drains[4] = v(xdac0.c3)
let drains[5] = v(xdac7.cf)
let drains[6] = v(xdac7.c0)
let drains[7] = v(xdac7.c1)
let drains[8] = v(xdac7.c2)
let drains[9] = v(xdac7.c3)
let drains[10] = v(xdac8.cf)
let drains[11] = v(xdac8.c0)
let drains[12] = v(xdac8.c1)
let drains[13] = v(xdac8.c2)
let drains[14] = v(xdac8.c3)
let drains[15] = v(xdac15.cf)
let drains[16] = v(xdac15.c0)
let drains[17] = v(xdac15.c1)
let drains[18] = v(xdac15.c2)
let drains[19] = v(xdac15.c3)
print drop
print drains

* ERROR AGAINST TT
* Drops at tt and VDDL = 1.08 V, measured once with this bench and kept as constants of the design
compose typical values 4.34435 64.7570 34.6257 34.6257 38.9387 30.3099 69.0504
let scale = typical * {$low}.kelvin / 300.15
let error_low = vecmax(abs({$low}.drop / scale - 1))
let error_high = vecmax(abs(drop / scale - 1))
let worst = 100 * (error_low + (error_high - error_low) * (error_high gt error_low))
let shift_mv = {$low}.shift
echo "current_error_pct = $&worst"
echo "shift_per_code_mv = $&shift_mv"

* LEVELS
let vds_low = vecmin({$low}.drains)
let vds_high = vecmin(drains)
let vds_min = vds_low + (vds_high - vds_low) * (vds_high lt vds_low)
let unit_ua = 1e6 * i(vunit) / 16
let dac_ua = -1e6 * (i(vdac) + i(vddl)) / 4
let rail = v(xdac0.rail)
let casc = v(xdac0.casc)
echo "cell_vds_min_v = $&vds_min"
echo "unit_current_ua = $&unit_ua"
echo "dac_current_ua = $&dac_ua"
echo "rail_v = $&rail"
echo "cascode_gate_v = $&casc"

* ANALYSIS TIME
rusage time
.endc
.end
