trim_dac: trim current on the fine folder loads at codes 0, 7, 8 and 15, VDDL 1.08 and 1.32 V, against its PTAT value

* The macro's trim, a bias block and four DACs with their folder loads, one DAC a code. The drop
* over a load is the DAC's current times an rppd, and that current is delta Vbe over the core's
* rppd, so the resistor corner cancels as it does in the folder and the drop scales with T.

vcc vcc 0 {vdd}
vddl vddl 0 1.08
btk tk 0 v = temper + 273.15 ; kelvin, for the PTAT scaling
rtk tk 0 1k
xbias vcc 0 nb nptat ns bias

* The bias core has more than one operating point when cold, so NB gets the converter's nodeset.
.nodeset v(nb)={1.44-0.117*vdd}

* CODE 0
rt0_0 0 t0_0 100
rt0_1 0 t0_1 100
rt0_2 0 t0_2 100
rt0_3 0 t0_3 100
xrp0 vcc p0 0 rppd w=4u l=3.18u
xrn0 vcc n0 0 rppd w=4u l=3.18u
xdac0 t0_0 t0_1 t0_2 t0_3 p0 n0 vcc vddl 0 nptat trim_dac

* CODE 7
rt7_0 vddl t7_0 100
rt7_1 vddl t7_1 100
rt7_2 vddl t7_2 100
rt7_3 0 t7_3 100
xrp7 vcc p7 0 rppd w=4u l=3.18u
xrn7 vcc n7 0 rppd w=4u l=3.18u
xdac7 t7_0 t7_1 t7_2 t7_3 p7 n7 vcc vddl 0 nptat trim_dac

* CODE 8
rt8_0 0 t8_0 100
rt8_1 0 t8_1 100
rt8_2 0 t8_2 100
rt8_3 vddl t8_3 100
xrp8 vcc p8 0 rppd w=4u l=3.18u
xrn8 vcc n8 0 rppd w=4u l=3.18u
xdac8 t8_0 t8_1 t8_2 t8_3 p8 n8 vcc vddl 0 nptat trim_dac

* CODE 15
rt15_0 vddl t15_0 100
rt15_1 vddl t15_1 100
rt15_2 vddl t15_2 100
rt15_3 vddl t15_3 100
xrp15 vcc p15 0 rppd w=4u l=3.18u
xrn15 vcc n15 0 rppd w=4u l=3.18u
xdac15 t15_0 t15_1 t15_2 t15_3 p15 n15 vcc vddl 0 nptat trim_dac
.control
* drops over p0 n0 p7 n7 p8 n8 p15 in mV; n15 carries no trim current
op
set low = $curplot
let drop = vector(7)
let drop[0] = 1e3 * (v(vcc) - v(p0))
let drop[1] = 1e3 * (v(vcc) - v(n0))
let drop[2] = 1e3 * (v(vcc) - v(p7))
let drop[3] = 1e3 * (v(vcc) - v(n7))
let drop[4] = 1e3 * (v(vcc) - v(p8))
let drop[5] = 1e3 * (v(vcc) - v(n8))
let drop[6] = 1e3 * (v(vcc) - v(p15))
let shift = (drop[6] - drop[0] + drop[1]) / 15
let kelvin = v(tk)
print drop

alter vddl dc = 1.32
op
let drop = vector(7)
let drop[0] = 1e3 * (v(vcc) - v(p0))
let drop[1] = 1e3 * (v(vcc) - v(n0))
let drop[2] = 1e3 * (v(vcc) - v(p7))
let drop[3] = 1e3 * (v(vcc) - v(n7))
let drop[4] = 1e3 * (v(vcc) - v(p8))
let drop[5] = 1e3 * (v(vcc) - v(n8))
let drop[6] = 1e3 * (v(vcc) - v(p15))
print drop

* ERROR AGAINST TT
* Drops at tt and VDDL = 1.08 V, measured once with this bench and kept as constants of the design
compose typical values 1.18363 17.6990 9.45320 9.45320 10.6325 8.27344 18.8753
let scale = typical * {$low}.kelvin / 300.15
let error_low = vecmax(abs({$low}.drop / scale - 1))
let error_high = vecmax(abs(drop / scale - 1))
let worst = 100 * (error_low + (error_high - error_low) * (error_high gt error_low))
let shift_mv = {$low}.shift
echo "current_error_pct = $&worst"
echo "shift_per_code_mv = $&shift_mv"
.endc
.end
