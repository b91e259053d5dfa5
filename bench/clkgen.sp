Clock generator timing, rotation and node range
.include ../ip/clkgen.sp

.param vdd=1.2
.param ts=1464.84375n
VDD vdd 0 PWL(0 0 20n {vdd})
VCLK clk_src 0 PULSE(0 {vdd} {ts/2} 2n 2n {ts/2-2n} {ts})
RCLK clk_src clk 100
X1 clk p1 p1e p2 p2e xf0 xf1 xf2 xfe0 xfe1 xfe2 ys0 ys1 ys2 yse0 yse1 yse2 yf0 yf1 yf2 yfe0 yfe1 yfe2 vdd 0 clkgen

* loads: some 30 switch gates on each phase, three switches on XS_F and YD_S, one on the other rotation outputs
CL1 p1 0 150f
CL2 p2 0 150f
CL3 p1e 0 60f
CL4 p2e 0 60f
CXF0 xf0 0 30f
CXF1 xf1 0 30f
CXF2 xf2 0 30f
CXE0 xfe0 0 10f
CXE1 xfe1 0 10f
CXE2 xfe2 0 10f
CYS0 ys0 0 30f
CYS1 ys1 0 30f
CYS2 ys2 0 30f
CYE0 yse0 0 10f
CYE1 yse1 0 10f
CYE2 yse2 0 10f
CYF0 yf0 0 10f
CYF1 yf1 0 10f
CYF2 yf2 0 10f
CYG0 yfe0 0 10f
CYG1 yfe1 0 10f
CYG2 yfe2 0 10f

.option method=gear reltol=1e-4
.tran 10n {8*ts} uic

.control
run
rusage all
echo "transient done, measuring"
let vsup = vecmax(v(vdd))
let vhalf = vsup/2
let ts = 1464.84375e-9

* measure gaps and early leads in the fifth cycle
meas tran t2f when v(p2)=$&vhalf fall=1 td=5.8u
meas tran t1r when v(p1)=$&vhalf rise=1 td=5.8u
meas tran t1ef when v(p1e)=$&vhalf fall=1 td=5.8u
meas tran t1f when v(p1)=$&vhalf fall=1 td=5.8u
meas tran t2r when v(p2)=$&vhalf rise=1 td=5.8u
meas tran t2ef when v(p2e)=$&vhalf fall=1 td=6.6u
meas tran t2f2 when v(p2)=$&vhalf fall=1 td=6.6u
let gap21_ns = (t1r - t2f)*1e9
let gap12_ns = (t2r - t1f)*1e9
let early1_ns = (t1f - t1ef)*1e9
let early2_ns = (t2f2 - t2ef)*1e9
echo "gap21_ns = $&gap21_ns"
echo "gap12_ns = $&gap12_ns"
echo "early1_ns = $&early1_ns"
echo "early2_ns = $&early2_ns"

* sample the rotation outputs in the six windows of cycles 1 to 6
* The run ends at the CLK fall after cycle 7, so the windows of cycle 7 are not all inside it.
* Windows: p1 with P1E, P1 alone, gap, p2 with P2E, P2 alone, gap.
let o1 = ((t1ef + t1f)/2 - 4.5*ts)
let o2 = ((t1f + t2r)/2 - 4.5*ts)
let o3 = ((t2ef + t2f2)/2 - 5*ts)
let o4 = ((t2f2 + t1r)/2 - 4.5*ts)
* expected high (act) and index offset from s (off) per window, groups in the order XS_F, XS_FE, YD_S, YD_SE, YD_F, YD_FE
compose act values 1 1 0 1 1 0 1 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 0 1 1 1 1 1 0 1 1 1 1 0 0
compose off values 0 0 0 2 2 0 0 0 0 2 2 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1
echo "checking the rotation outputs"
let rotation_errors = 0
let sprev = -1
let cyc = 1
while cyc < 7
  let t0 = cyc*ts
  let w1 = t0 + ts/4
  let w2 = t0 + ts/2 + o1
  let w3 = t0 + ts/2 + o2
  let w4 = t0 + 3*ts/4
  let w5 = t0 + ts + o3
  let w6 = t0 + ts + o4
  compose wt values $&w1 $&w2 $&w3 $&w4 $&w5 $&w6
  let k = floor(mean(time lt w1)*length(time) + 0.5)
  let s = -1
  let nhigh = 0
  let c = 0
  foreach n xf0 xf1 xf2
    let val = v($n)[k]
    if val > vhalf
      let s = c
      let nhigh = nhigh + 1
    end
    let c = c + 1
  end
  if nhigh ne 1
    let rotation_errors = rotation_errors + 1
    let s = 0
  end
  if sprev ge 0
    if s ne (sprev + 1) % 3
      let rotation_errors = rotation_errors + 1
    end
  end
  let sprev = s
  let win = 0
  while win < 6
    let k = floor(mean(time lt wt[win])*length(time) + 0.5)
    let c = 0
    foreach n xf0 xf1 xf2 xfe0 xfe1 xfe2 ys0 ys1 ys2 yse0 yse1 yse2 yf0 yf1 yf2 yfe0 yfe1 yfe2
      let g = floor(c/3)
      let i = c - 3*g
      let want = act[6*g + win] * ((i - s - off[6*g + win] + 6) % 3 eq 0)
      let val = v($n)[k]
      if want > 0.5
        if val < 0.9*vsup
          let rotation_errors = rotation_errors + 1
        end
      else
        if val > 0.1*vsup
          let rotation_errors = rotation_errors + 1
        end
      end
      let c = c + 1
    end
    let win = win + 1
  end
  let cyc = cyc + 1
end

* count half-supply crossings of the rotation outputs over five whole cycles, 16 a cycle
let n1 = length(time) - 1
let n2 = length(time) - 2
let tmid = time[1,$&n1]
let span = (tmid ge 1.25*ts) * (tmid lt 6.25*ts)
let crossings = 0
foreach n xf0 xf1 xf2 xfe0 xfe1 xfe2 ys0 ys1 ys2 yse0 yse1 yse2 yf0 yf1 yf2 yfe0 yfe1 yfe2
  let hi = v($n) gt vhalf
  let d = abs(hi[1,$&n1] - hi[0,$&n2]) * span
  let crossings = crossings + mean(d)*length(d)
end
let rotation_errors = rotation_errors + abs(crossings - 80)
echo "rotation_cycles = 6"
echo "rotation_crossings = $&crossings"
echo "rotation_errors = $&rotation_errors"

* node range over the whole run, ports and internal nets
echo "checking the node range"
let node_high = -10
let node_low = 10
set node_high_at = none
set node_low_at = none
foreach n clk p1 p1e p2 p2e xf0 xf1 xf2 xfe0 xfe1 xfe2 ys0 ys1 ys2 yse0 yse1 yse2 yf0 yf1 yf2 yfe0 yfe1 yfe2 x1.ramp1 x1.dly1_b x1.dly1 x1.ramp2 x1.dly2_b x1.dly2 x1.p2e_b x1.p_none x1.pe_none x1.fe_off x1.next1 x1.next2 x1.next1_b x1.next2_b x1.next0_b x1.reset_b x1.frame0_b x1.frame1_b x1.frame2_b x1.xp1.mid x1.xp2.mid x1.xp1e.mid x1.xp2en.mid x1.xgap.mid x1.xgape.mid x1.xfeo.mid x1.xl0n.mid x1.xrst.mid
  let top = vecmax(v($n)) - vsup
  let bottom = vecmin(v($n))
  if top > node_high
    let node_high = top
    set node_high_at = $n
  end
  if bottom < node_low
    let node_low = bottom
    set node_low_at = $n
  end
end
let node_over_vdd_mv = node_high*1000
let node_under_vss_mv = -node_low*1000
echo "node_over_vdd_mv = $&node_over_vdd_mv"
echo "node_under_vss_mv = $&node_under_vss_mv"
echo "highest node $node_high_at, lowest node $node_low_at"
quit
.endc
.end
