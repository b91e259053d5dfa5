* Mid-rail gate booster testbench
.include ip/midboost.sp
.option method=gear reltol=1e-4

.param period=1464.84375n
.param wsw=2.5u

* supplies and the mid-rail reference
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}

* enable with 2 ns edges: four phases of 700 ns, then held high as a static enable
Von on_src 0 pwl(0 0
+ {100n} 0 {102n} {vdd} {802n} {vdd} {804n} 0
+ {100n+period} 0 {102n+period} {vdd} {802n+period} {vdd} {804n+period} 0
+ {100n+2*period} 0 {102n+2*period} {vdd} {802n+2*period} {vdd} {804n+2*period} 0
+ {100n+3*period} 0 {102n+3*period} {vdd} {802n+3*period} {vdd} {804n+3*period} 0
+ {100n+4*period} 0 {102n+4*period} {vdd})
Ron_src on_src on 200

* full load: six switch gates and the line wire
Xdut vmid g on vdd 0 midboost
Cwire g 0 20f  $ estimated line wire

* switch under test, 12 uA into VMID - 0.25 V
Xsw1 vmid g far1 0 sg13_lv_nmos w={wsw} l=0.13u ng=1 ad={0.34e-6*wsw} as={0.34e-6*wsw} pd={2*wsw+0.68e-6} ps={2*wsw+0.68e-6}
Rfar1 far1 low 20k
Vlow low 0 {vdd/2-0.25}
Vhigh high 0 {vdd/2+0.25}

* five more switches on 1 pF, pulled 0.25 V away from VMID while open
Xsw2 vmid g far2 0 sg13_lv_nmos w={wsw} l=0.13u ng=1 ad={0.34e-6*wsw} as={0.34e-6*wsw} pd={2*wsw+0.68e-6} ps={2*wsw+0.68e-6}
Xsw3 vmid g far3 0 sg13_lv_nmos w={wsw} l=0.13u ng=1 ad={0.34e-6*wsw} as={0.34e-6*wsw} pd={2*wsw+0.68e-6} ps={2*wsw+0.68e-6}
Xsw4 vmid g far4 0 sg13_lv_nmos w={wsw} l=0.13u ng=1 ad={0.34e-6*wsw} as={0.34e-6*wsw} pd={2*wsw+0.68e-6} ps={2*wsw+0.68e-6}
Xsw5 vmid g far5 0 sg13_lv_nmos w={wsw} l=0.13u ng=1 ad={0.34e-6*wsw} as={0.34e-6*wsw} pd={2*wsw+0.68e-6} ps={2*wsw+0.68e-6}
Xsw6 vmid g far6 0 sg13_lv_nmos w={wsw} l=0.13u ng=1 ad={0.34e-6*wsw} as={0.34e-6*wsw} pd={2*wsw+0.68e-6} ps={2*wsw+0.68e-6}
Cfar2 far2 0 1p
Cfar3 far3 0 1p
Cfar4 far4 0 1p
Cfar5 far5 0 1p
Cfar6 far6 0 1p
Rfar2 far2 low 100k
Rfar3 far3 high 100k
Rfar4 far4 low 100k
Rfar5 far5 high 100k
Rfar6 far6 low 100k

* light load: one switch gate and the line wire
Xlight vmid glight on vdd 0 midboost
Cwlight glight 0 20f  $ estimated line wire
Xsw7 vmid glight far7 0 sg13_lv_nmos w={wsw} l=0.13u ng=1 ad={0.34e-6*wsw} as={0.34e-6*wsw} pd={2*wsw+0.68e-6} ps={2*wsw+0.68e-6}
Cfar7 far7 0 1p
Rfar7 far7 low 100k

.tran 1n {100n+4*period+300.1u}
.save v(vdd) v(vmid) v(on) v(g) v(glight) v(far1) v(far2) v(far7) v(xdut.top) v(xdut.bottom) v(xdut.ctrl) v(xdut.onb) v(xlight.top) v(xlight.bottom) v(xlight.ctrl) v(xlight.onb)

.control
run
let vsupply = v(vdd)[0]
let vref = vsupply/2
let half = vsupply/2
let vopen = vref - 0.25

* boosted level and Ron at the end of the first phase
meas tran g_phase find v(g) at=700e-9
meas tran glight_phase find v(glight) at=700e-9
meas tran vfar_phase find v(far1) at=700e-9
let k_full = (g_phase - vref)/vsupply
let k_light = (glight_phase - vref)/vsupply
let ron = (vref - vfar_phase)/((vfar_phase - vopen)/20e3)

* closing: far side within 99 % of its final step, opening: line below VMID - 0.25 V
meas tran far2_end find v(far2) at=700e-9
let far2_target = vopen + 0.99*(far2_end - vopen)
meas tran ton_s trig v(on) val=$&half rise=1 targ v(far2) val=$&far2_target rise=1
meas tran toff_s trig v(on) val=$&half fall=1 targ v(g) val=$&vopen fall=1
let ton_ns = ton_s*1e9
let toff_ns = toff_s*1e9

* static enable: droop over 300 us and Ron at its end
let period = 1464.84375e-9
let thold = 100e-9 + 4*period + 100e-9
let tend = thold + 300e-6
meas tran g_hold_start find v(g) at=$&thold
meas tran g_hold_end find v(g) at=$&tend
meas tran glight_hold_start find v(glight) at=$&thold
meas tran glight_hold_end find v(glight) at=$&tend
meas tran vfar_end find v(far1) at=$&tend
let droop = g_hold_start - g_hold_end
let droop_light = glight_hold_start - glight_hold_end
let ron_end = (vref - vfar_end)/((vfar_end - vopen)/20e3)

* excursions of the internal nodes
let node_min = 0
foreach node xdut.bottom xdut.ctrl xdut.onb g xlight.bottom xlight.ctrl xlight.onb glight
  let low = vecmin(v($node))
  if low < node_min
    let node_min = low
  end
end
let gate_max = vecmax(v(g))
if vecmax(v(glight)) > gate_max
  let gate_max = vecmax(v(glight))
end

echo "boost_v = $&g_phase"
echo "boost_light_v = $&glight_phase"
echo "k_full = $&k_full"
echo "k_light = $&k_light"
echo "ron_ohm = $&ron"
echo "ton_ns = $&ton_ns"
echo "toff_ns = $&toff_ns"
echo "droop_300us_v = $&droop"
echo "droop_light_300us_v = $&droop_light"
echo "ron_hold_end_ohm = $&ron_end"
echo "node_min_v = $&node_min"
echo "gate_max_v = $&gate_max"
.endc
.end
