bias startup: settling of NB, NS, NPTAT, the bandgap voltage and the unit currents after supply ramps of 1 us and 1 ms

* Two copies of the bias block, one on each ramp, run in the same transient.

.param tfast = 1u
.param tslow = 1m

* FAST RAMP
vccf vccf 0 pwl(0 0 {tfast} {vdd})
xbiasf vccf 0 nbf nsf nptatf bias
cnbf nbf 0 9.5p
xloadf vccf nbf 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsensef df nbf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vsensef df 0 1.0
cnsf nsf 0 5.9p
xloadnsf vccf nsf 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsensensf dnsf nsf 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vsensensf dnsf 0 1.0
cnptatf nptatf 0 5.8p
xsenseptf dptf nptatf 0 0 sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vsenseptf dptf 0 1.0

* SLOW RAMP
vccs vccs 0 pwl(0 0 {tslow} {vdd})
xbiass vccs 0 nbs nss nptats bias
cnbs nbs 0 9.5p
xloads vccs nbs 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsenses ds nbs 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vsenses ds 0 1.0
cnss nss 0 5.9p
xloadnss vccs nss 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=4 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsensenss dnss nss 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vsensenss dnss 0 1.0
cnptats nptats 0 5.8p
xsensepts dpts nptats 0 0 sg13_hv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vsensepts dpts 0 1.0

* NB carries 9.5 pF for 250 unit sink gates (about 38 fF each, AC at 100 uA, tt) and NS 5.9 pF for the
* strings' 156, NPTAT 5.8 pF for the four trim DACs' 72 unit-cell gates (about 80 fF each); xload stands for
* sinks drawing current, xsense is the unit sink or trim cell whose current is measured at VDS = 1.0 V.

.control
* one thread a run; ngspice would start two
set num_threads=1
save v(nbf) v(xbiasf.vbg) i(vsensef) v(nsf) i(vsensensf) i(vsenseptf) v(nbs) v(xbiass.vbg) i(vsenses) v(nss) i(vsensenss) i(vsensepts) v(vccf) v(vccs)
tran 10n 1.05m 0 20n

* LAST TIME OUTSIDE 1 % OF THE FINAL VALUE
let outside_fast = 0
let outside_slow = 0
let final = v(nbf)[length(time) - 1]
let late = vecmax(time * (abs(v(nbf) / final - 1) gt 0.01))
let outside_fast = outside_fast + (late - outside_fast) * (late gt outside_fast)
let final = v(xbiasf.vbg)[length(time) - 1]
let late = vecmax(time * (abs(v(xbiasf.vbg) / final - 1) gt 0.01))
let outside_fast = outside_fast + (late - outside_fast) * (late gt outside_fast)
let final = i(vsensef)[length(time) - 1]
let late = vecmax(time * (abs(i(vsensef) / final - 1) gt 0.01))
let outside_fast = outside_fast + (late - outside_fast) * (late gt outside_fast)
let final = v(nsf)[length(time) - 1]
let late = vecmax(time * (abs(v(nsf) / final - 1) gt 0.01))
let outside_fast = outside_fast + (late - outside_fast) * (late gt outside_fast)
let final = i(vsensensf)[length(time) - 1]
let late = vecmax(time * (abs(i(vsensensf) / final - 1) gt 0.01))
let outside_fast = outside_fast + (late - outside_fast) * (late gt outside_fast)
let final = i(vsenseptf)[length(time) - 1]
let late = vecmax(time * (abs(i(vsenseptf) / final - 1) gt 0.01))
let outside_fast = outside_fast + (late - outside_fast) * (late gt outside_fast)

let final = v(nbs)[length(time) - 1]
let late = vecmax(time * (abs(v(nbs) / final - 1) gt 0.01))
let outside_slow = outside_slow + (late - outside_slow) * (late gt outside_slow)
let final = v(xbiass.vbg)[length(time) - 1]
let late = vecmax(time * (abs(v(xbiass.vbg) / final - 1) gt 0.01))
let outside_slow = outside_slow + (late - outside_slow) * (late gt outside_slow)
let final = i(vsenses)[length(time) - 1]
let late = vecmax(time * (abs(i(vsenses) / final - 1) gt 0.01))
let outside_slow = outside_slow + (late - outside_slow) * (late gt outside_slow)
let final = v(nss)[length(time) - 1]
let late = vecmax(time * (abs(v(nss) / final - 1) gt 0.01))
let outside_slow = outside_slow + (late - outside_slow) * (late gt outside_slow)
let final = i(vsensenss)[length(time) - 1]
let late = vecmax(time * (abs(i(vsensenss) / final - 1) gt 0.01))
let outside_slow = outside_slow + (late - outside_slow) * (late gt outside_slow)
let final = i(vsensepts)[length(time) - 1]
let late = vecmax(time * (abs(i(vsensepts) / final - 1) gt 0.01))
let outside_slow = outside_slow + (late - outside_slow) * (late gt outside_slow)

* SETTLING AFTER THE END OF EACH RAMP
let settle_fast = abs((outside_fast - 1u) * (outside_fast gt 1u))
let settle_slow = abs((outside_slow - 1m) * (outside_slow gt 1m))
let settle_us = 1e6 * (settle_fast + (settle_slow - settle_fast) * (settle_slow gt settle_fast))
let settle_fast_us = 1e6 * settle_fast
let settle_slow_us = 1e6 * settle_slow
let outside_fast_us = 1e6 * outside_fast
let outside_slow_us = 1e6 * outside_slow
let nb_v = v(nbf)[length(time) - 1]
let vbg_v = v(xbiasf.vbg)[length(time) - 1]
let iunit_ua = -1e6 * i(vsensef)[length(time) - 1]
let ns_v = v(nsf)[length(time) - 1]
let istring_unit_ua = -1e6 * i(vsensensf)[length(time) - 1]
let itrim_unit_ua = -1e6 * i(vsenseptf)[length(time) - 1]
echo "nb_v = $&nb_v"
echo "ns_v = $&ns_v"
echo "istring_unit_ua = $&istring_unit_ua"
echo "itrim_unit_ua = $&itrim_unit_ua"
echo "vbg_v = $&vbg_v"
echo "iunit_ua = $&iunit_ua"
echo "outside_fast_us = $&outside_fast_us"
echo "outside_slow_us = $&outside_slow_us"
echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_us = $&settle_us"

* ANALYSIS TIME
rusage time
.endc
.end
