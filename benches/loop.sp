bias loop: phase margin of the bandgap loop, broken at the follower's gate resistor by Middlebrook's method

* Middlebrook's general method needs a voltage in series with the loop and a current into it. The
* series voltage is injected as its Norton equivalent across the gate resistor xrg (x to xg) of the
* bias block, 1 A from x to xg being 1 A times that resistor in series, and the resistor's value is
* read from a copy of it below. Both sources carry no DC, so the operating point is the macro's own.

vcc vcc 0 {vdd}
xbias vcc 0 nb ns nptat bias

* NB LOAD
* 250 unit sinks at about 38 fF of gate each (AC at 100 uA, VDS 0.4 to 1 V, tt)
cnb nb 0 9.5p
xsinks vcc nb 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* NS LOAD
* the strings' 156 unit sinks
cns ns 0 5.9p
xstring vcc ns 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* INJECTION
ivolt xbias.x xbias.xg dc 0 ac 1
icurr 0 xbias.x dc 0 ac 0

* GATE RESISTOR COPY
xrcopy rc 0 0 rppd w=1u l=4u
ircopy 0 rc 10u

.control
* one thread a run; ngspice would start two
set num_threads=1
op
let rcopy = v(rc) / 10u
set rg = "$&rcopy"
echo "gate_resistor_ohm = $rg"

ac dec 20 1k 10g
let va_v = v(xbias.x)
set voltage_run = $curplot

alter @ivolt[acmag] = 0
alter @icurr[acmag] = 1
ac dec 20 1k 10g
let va_i = v(xbias.x)
let vb_i = v(xbias.xg)

* voltage ratio across the series source, current ratio at the node
let tv = -{$voltage_run}.va_v / ({$voltage_run}.va_v + $rg)
let iload = (va_i - vb_i) / $rg
let ti = (1 - iload) / iload
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)

meas ac unity when loop_mag = 1 fall = 1
meas ac phase_at_unity find loop_phase at = unity
let dc_gain_db = db(loop_mag[0])
let dc_phase_deg = loop_phase[0]
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity / 1e6

echo "loop_gain_db = $&dc_gain_db"
echo "loop_phase_dc_deg = $&dc_phase_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* ANALYSIS TIME
rusage time
.endc
.end
