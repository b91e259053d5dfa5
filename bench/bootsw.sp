* Bootstrapped switch testbench
.include ip/bootsw.sp
.option method=gear reltol=1e-4

.param period=1464.84375n
.param ton=700n

* supplies
Vdd vdd 0 {vdd}

* enable with 2 ns edges, on during the first half of each period
Von on_src 0 pulse(0 {vdd} 100n 2n 2n {ton} {period})
Ron_src on_src on 200

* input level stepped while the switch is off: 0.25, 0.3 to 0.8 in 50 mV, 0.9 and 1.0 V
Va a_src 0 pwl(0 0.25
+ {100n+1*period-200n} 0.25 {100n+1*period-190n} 0.30
+ {100n+2*period-200n} 0.30 {100n+2*period-190n} 0.35
+ {100n+3*period-200n} 0.35 {100n+3*period-190n} 0.40
+ {100n+4*period-200n} 0.40 {100n+4*period-190n} 0.45
+ {100n+5*period-200n} 0.45 {100n+5*period-190n} 0.50
+ {100n+6*period-200n} 0.50 {100n+6*period-190n} 0.55
+ {100n+7*period-200n} 0.55 {100n+7*period-190n} 0.60
+ {100n+8*period-200n} 0.60 {100n+8*period-190n} 0.65
+ {100n+9*period-200n} 0.65 {100n+9*period-190n} 0.70
+ {100n+10*period-200n} 0.70 {100n+10*period-190n} 0.75
+ {100n+11*period-200n} 0.75 {100n+11*period-190n} 0.80
+ {100n+12*period-200n} 0.80 {100n+12*period-190n} 0.90
+ {100n+13*period-200n} 0.90 {100n+13*period-190n} 1.00)
Ra a_src a 100

* device under test, B loaded with 1 pF and 6 to 20 uA
Xdut a b on vdd 0 bootsw
Rload b 0 50k
Cload b 0 1p

.tran 0.5n {100n+14*period}
.save v(vdd) v(a) v(b) v(on) v(xdut.gate)

.control
run
let vsupply = v(vdd)[0]
let half = vsupply/2
let period = 1464.84375e-9
let ron_core = 0
let ron_wide = 0
let ton_max = 0
let toff_max = 0
let k = 0

* measure each level at the end of its on phase
while k < 14
  let tsample = 100e-9 + k*period + 650e-9
  let tstart = 100e-9 + k*period
  let edge = k + 1
  meas tran va_end find v(a) at=$&tsample > /dev/null
  meas tran vb_end find v(b) at=$&tsample > /dev/null
  let ron = (va_end - vb_end)/(vb_end/50e3)
  let vb_settled = 0.99*vb_end
  let ton_k = 1
  let toff_k = 1
  meas tran ton_k trig v(on) val=$&half rise=$&edge targ v(b) val=$&vb_settled td=$&tstart rise=1 > /dev/null
  meas tran toff_k trig v(on) val=$&half fall=$&edge targ v(xdut.gate) val=$&va_end td=$&tstart fall=1 > /dev/null
  echo "level $&k: va $&va_end V, ron $&ron Ohm, ton $&ton_k s, toff $&toff_k s"
  if k > 0
    if k < 12
      if ron > ron_core
        let ron_core = ron
      end
    end
  end
  if ron > ron_wide
    let ron_wide = ron
  end
  if ton_k > ton_max
    let ton_max = ton_k
  end
  if toff_k > toff_max
    let toff_max = toff_k
  end
  let k = k + 1
end

let ton_ns = ton_max*1e9
let toff_ns = toff_max*1e9
echo "ron_max_ohm = $&ron_core"
echo "ron_wide_max_ohm = $&ron_wide"
echo "ton_max_ns = $&ton_ns"
echo "toff_max_ns = $&toff_ns"
.endc
.end
