Clock generator timing, rotation, recovery and node range
.include ../ip/clkgen.sp
.include ../ip/midboost.sp

.param vdd=1.2
.param ts=1464.84375n

* loads: some 30 switch gates on each phase, three switches on XS_F and YD_S, one on the other rotation outputs
.subckt clkload p1 p1e p2 p2e xf0 xf1 xf2 xfe0 xfe1 xfe2 ys0 ys1 ys2 yse0 yse1 yse2 yf0 yf1 yf2 yfe0 yfe1 yfe2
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
.ends clkload

* supplies and clock
VDD vdd 0 PWL(0 0 20n {vdd})
VDDR vddr 0 {vdd}
VMID vmid 0 PWL(0 0 20n {vdd/2})
VCLK clk_src 0 PULSE(0 {vdd} {ts/2} 2n 2n {ts/2-2n} {ts})
RCLK clk_src clk 100

* block under test, powered up from 0 V
X1 clk p1 p1e p2 p2e xf0 xf1 xf2 xfe0 xfe1 xfe2 ys0 ys1 ys2 yse0 yse1 yse2 yf0 yf1 yf2 yfe0 yfe1 yfe2 vdd 0 clkgen
XL1 p1 p1e p2 p2e xf0 xf1 xf2 xfe0 xfe1 xfe2 ys0 ys1 ys2 yse0 yse1 yse2 yf0 yf1 yf2 yfe0 yfe1 yfe2 clkload

* turn-off probes: a bootstrapped switch on YD_S0 and the VMID booster of P2 with six switch gates
XBS vmid bsw_out ys0 vdd 0 bootsw
CBS bsw_out 0 1p
XMB vmid mb_line p2 vdd 0 midboost
CMB mb_line 0 50f  $ six 2.5 um switch gates and the line wire

* recovery: two more blocks that start at full supply with no frame and with frames 0 and 1 hot
X2 clk r2p1 r2p1e r2p2 r2p2e r2xf0 r2xf1 r2xf2 r2xfe0 r2xfe1 r2xfe2 r2ys0 r2ys1 r2ys2 r2yse0 r2yse1 r2yse2
+ r2yf0 r2yf1 r2yf2 r2yfe0 r2yfe1 r2yfe2 vddr 0 clkgen
XL2 r2p1 r2p1e r2p2 r2p2e r2xf0 r2xf1 r2xf2 r2xfe0 r2xfe1 r2xfe2 r2ys0 r2ys1 r2ys2 r2yse0 r2yse1 r2yse2
+ r2yf0 r2yf1 r2yf2 r2yfe0 r2yfe1 r2yfe2 clkload
X3 clk r3p1 r3p1e r3p2 r3p2e r3xf0 r3xf1 r3xf2 r3xfe0 r3xfe1 r3xfe2 r3ys0 r3ys1 r3ys2 r3yse0 r3yse1 r3yse2
+ r3yf0 r3yf1 r3yf2 r3yfe0 r3yfe1 r3yfe2 vddr 0 clkgen
XL3 r3p1 r3p1e r3p2 r3p2e r3xf0 r3xf1 r3xf2 r3xfe0 r3xfe1 r3xfe2 r3ys0 r3ys1 r3ys2 r3yse0 r3yse1 r3yse2
+ r3yf0 r3yf1 r3yf2 r3yfe0 r3yfe1 r3yfe2 clkload

* Set the masters to the same state as the slaves and P2 low, so the start-up gap reloads that state.
.ic v(x2.slave0)=0 v(x2.slave1)=0 v(x2.slave2)=0 v(x2.frame0_b)={vdd} v(x2.frame1_b)={vdd} v(x2.frame2_b)={vdd}
.ic v(x2.frame0)=0 v(x2.frame1)=0 v(x2.frame2)=0
.ic v(x2.next0)=0 v(x2.next1)=0 v(x2.next2)=0 v(x2.next0_b)={vdd} v(x2.next1_b)={vdd} v(x2.next2_b)={vdd}
.ic v(r2p2)=0 v(x2.p2_b)={vdd}
.ic v(x3.slave0)={vdd} v(x3.slave1)={vdd} v(x3.slave2)=0 v(x3.frame0_b)=0 v(x3.frame1_b)=0 v(x3.frame2_b)={vdd}
.ic v(x3.frame0)={vdd} v(x3.frame1)={vdd} v(x3.frame2)=0
.ic v(x3.next0)={vdd} v(x3.next1)={vdd} v(x3.next2)=0 v(x3.next0_b)=0 v(x3.next1_b)=0 v(x3.next2_b)={vdd}
.ic v(r3p2)=0 v(x3.p2_b)={vdd}

.option method=gear reltol=1e-4
.tran 10n {11.5*ts} uic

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

* early lead margin: top-plate NMOS off (early phase below VG, 0.3 V) before the late phase leaves 95 %
let vtop = 0.3
let vstart = 0.95*vsup
meas tran t1e_off when v(p1e)=$&vtop fall=1 td=5.8u
meas tran t1_start when v(p1)=$&vstart fall=1 td=5.8u
meas tran t2e_off when v(p2e)=$&vtop fall=1 td=6.6u
meas tran t2_start when v(p2)=$&vstart fall=1 td=6.6u
let lead1_margin_ns = (t1_start - t1e_off)*1e9
let lead2_margin_ns = (t2_start - t2e_off)*1e9
echo "lead1_margin_ns = $&lead1_margin_ns"
echo "lead2_margin_ns = $&lead2_margin_ns"

* switch turn-off: gate from the ON fall to VMID - 0.25 V, as in the midboost bench
let vopen = vhalf - 0.25
meas tran tbs_on when v(ys0)=$&vhalf fall=1 td=4u
meas tran tbs_off when v(xbs.gate)=$&vopen fall=1 td=4u
meas tran tmb_off when v(mb_line)=$&vopen fall=1 td=5.8u
let bootsw_off_ns = (tbs_off - tbs_on)*1e9
let midboost_off_ns = (tmb_off - t2f)*1e9
let off_max = bootsw_off_ns
if midboost_off_ns > off_max
  let off_max = midboost_off_ns
end
let gap_min = gap21_ns
if gap12_ns < gap_min
  let gap_min = gap12_ns
end
let gap_over_twice_off = gap_min/(2*off_max)
echo "bootsw_off_ns = $&bootsw_off_ns"
echo "midboost_off_ns = $&midboost_off_ns"
echo "gap_over_twice_off = $&gap_over_twice_off"

* sample the rotation outputs in the six windows of cycles 3 to 10
* From power-up the register may start in an illegal state, which clears by cycle 2.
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
let cyc = 3
while cyc < 11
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

* count half-supply crossings of the rotation outputs over eight whole cycles, 16 a cycle
let n1 = length(time) - 1
let n2 = length(time) - 2
let tmid = time[1,$&n1]
let span = (tmid ge 3.25*ts) * (tmid lt 11.25*ts)
let crossings = 0
foreach n xf0 xf1 xf2 xfe0 xfe1 xfe2 ys0 ys1 ys2 yse0 yse1 yse2 yf0 yf1 yf2 yfe0 yfe1 yfe2
  let hi = v($n) gt vhalf
  let d = abs(hi[1,$&n1] - hi[0,$&n2]) * span
  let crossings = crossings + mean(d)*length(d)
end
let rotation_errors = rotation_errors + abs(crossings - 128)
echo "rotation_cycles = 8"
echo "rotation_crossings = $&crossings"
echo "rotation_errors = $&rotation_errors"

* recovery: cycles from the start until YD_F is one-hot in p1 and stays so, and frame moves afterwards
echo "checking the recovery from illegal states"
let blk_index = 0
foreach blk r2 r3
  let last_bad = -1
  let moves_bad = 0
  let sprev = -1
  let cyc = 0
  while cyc < 9
    let k = floor(mean(time lt (cyc*ts + ts/4))*length(time) + 0.5)
    let nhigh = 0
    let s = -1
    let c = 0
    if blk_index = 0
      let f0 = v(r2yf0)[k]
      let f1 = v(r2yf1)[k]
      let f2 = v(r2yf2)[k]
    else
      let f0 = v(r3yf0)[k]
      let f1 = v(r3yf1)[k]
      let f2 = v(r3yf2)[k]
    end
    compose fv values $&f0 $&f1 $&f2
    while c < 3
      if fv[c] > vhalf
        let nhigh = nhigh + 1
        let s = c
      end
      let c = c + 1
    end
    if nhigh ne 1
      let last_bad = cyc
      let sprev = -1
    else
      if sprev ge 0
        if s ne (sprev + 1) % 3
          let moves_bad = moves_bad + 1
        end
      end
      let sprev = s
    end
    let cyc = cyc + 1
  end
  let recovery = last_bad + 1
  echo "recovery_cycles_$blk = $&recovery"
  echo "recovery_rotation_errors_$blk = $&moves_bad"
  let blk_index = 1
end

* node range over the whole run: ports, then the nodes of the block, then the inner nodes of its gates
echo "checking the node range"
let node_high = -10
let node_low = 10
foreach n clk p1 p1e p2 p2e xf0 xf1 xf2 xfe0 xfe1 xfe2 ys0 ys1 ys2 yse0 yse1 yse2 yf0 yf1 yf2 yfe0 yfe1 yfe2
  let top = vecmax(v($n)) - vsup
  let bottom = vecmin(v($n))
  if top > node_high
    let node_high = top
  end
  if bottom < node_low
    let node_low = bottom
  end
end
set paths = ( x1.s1 x1.s2 x1.s3 x1.s4 x1.s5 x1.s6 x1.s7 x1.p1_b x1.p2_b x1.p1e_b )
set paths = ( $paths x1.p2e_b x1.gap x1.gap_b x1.gap_d x1.fe_on x1.next0_b_in x1.next0_b x1.next1_b x1.next2_b x1.next0 )
set paths = ( $paths x1.next1 x1.next2 x1.slave0 x1.slave1 x1.slave2 x1.frame0_b x1.frame1_b x1.frame2_b x1.frame0 x1.frame1 )
set paths = ( $paths x1.frame2 x1.xp1b.mid x1.xp2b.mid x1.xp1eb.mid x1.xp2eb.mid x1.xfeo.mid x1.xn0.mid x1.xxs0.mid x1.xxs1.mid x1.xxs2.mid )
set paths = ( $paths x1.xxe0.mid x1.xxe1.mid x1.xxe2.mid x1.xgap.mid1 x1.xgap.mid2 )
set names = ( s1 s2 s3 s4 s5 s6 s7 p1_b p2_b p1e_b )
set names = ( $names p2e_b gap gap_b gap_d fe_on next0_b_in next0_b next1_b next2_b next0 )
set names = ( $names next1 next2 slave0 slave1 slave2 frame0_b frame1_b frame2_b frame0 frame1 )
set names = ( $names frame2 xp1b_mid xp2b_mid xp1eb_mid xp2eb_mid xfeo_mid xn0_mid xxs0_mid xxs1_mid xxs2_mid )
set names = ( $names xxe0_mid xxe1_mid xxe2_mid xgap_mid1 xgap_mid2 )
let i = 1
foreach path $paths
  set n = $names[$&i]
  let vmax_mv = vecmax(v($path))*1000
  let vmin_mv = vecmin(v($path))*1000
  echo "vmax_mv_$n = $&vmax_mv"
  echo "vmin_mv_$n = $&vmin_mv"
  if vmax_mv/1000 - vsup > node_high
    let node_high = vmax_mv/1000 - vsup
  end
  if vmin_mv/1000 < node_low
    let node_low = vmin_mv/1000
  end
  let i = i + 1
end
let node_over_vdd_mv = node_high*1000
let node_under_vss_mv = -node_low*1000
echo "node_over_vdd_mv = $&node_over_vdd_mv"
echo "node_under_vss_mv = $&node_under_vss_mv"
quit
.endc
.end
