* Bootstrapped switch stress testbench
.include ip/bootsw.sp
.include ip/midboost.sp
.option method=gear reltol=1e-4

.param period=1464.84375n
.param ton=700n

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* enable with 2 ns edges
Von on_src 0 pulse(0 {vdd} 100n 2n 2n {ton} {period})
Ron_src on_src on 200

* input through 200 Ohm: settled levels, a ramp, and 5 ns steps while the switch is on
Va a_src 0 pwl(0 0.25
+ {100n+1*period-200n} 0.25 {100n+1*period-190n} 0.60
+ {100n+2*period-200n} 0.60 {100n+2*period-190n} 1.00
+ {100n+3*period-200n} 1.00 {100n+3*period-190n} 1.05
+ {100n+4*period-200n} 1.05 {100n+4*period-190n} 0.25
+ {100n+4*period+50n} 0.25 {100n+4*period+650n} 1.05
+ {100n+5*period-200n} 1.05 {100n+5*period-190n} 0.30
+ {100n+5*period+300n} 0.30 {100n+5*period+305n} 1.05
+ {100n+6*period+300n} 1.05 {100n+6*period+305n} 0.25)
Ra a_src a 200

* device under test driving a sampling capacitor
Xdut a b on vdd vss bootsw
Cs b vss 1p

* mid-rail booster at its lightest load, the switch far side pulled 0.25 V below VMID while open
Vmid vmid 0 {vdd/2}
Vlow low 0 {vdd/2-0.25}
Xmid vmid mg on vdd vss midboost
Cwmid mg vss 20f  $ estimated line wire
Xmsw vmid mg mfar vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Cmfar mfar vss 1p
Rmfar mfar low 100k

.tran 0.2n {100n+7*period}
.save v(vdd) v(vss) v(a) v(b) v(on) v(vmid) v(mg) v(mfar) v(xdut.onb) v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.ctrl) v(xmid.onb) v(xmid.top) v(xmid.bottom) v(xmid.ctrl)

.control
run

* gate level above which a channel counts as on
let threshold = 0.25
let vgs_max = 0
let vgd_max = 0
let vds_max = 0
let vgb_max = 0
set worst_vgs = none
set worst_vgd = none
set worst_vds = none
set worst_vgb = none

* device names, polarities and terminals: the switch, then the mid-rail booster and the switch it drives
set names = ( xinp xinn xsw xpre xbot xin xtop xdis xctp xkick xfol mid.xinp mid.xinn mid.xpre mid.xbot mid.xin mid.xtop mid.xdis mid.xctp mid.xkick mid.xfol mid.switch )
set polarities = ( -1 1 1 -1 1 1 -1 1 -1 1 1 -1 1 -1 1 1 -1 1 -1 1 1 1 )
set drains = ( xdut.onb xdut.onb a xdut.top xdut.bottom a xdut.gate xdut.gate xdut.ctrl xdut.ctrl xdut.ctrl xmid.onb xmid.onb xmid.top xmid.bottom vmid mg mg xmid.ctrl xmid.ctrl xmid.ctrl vmid )
set gates = ( on on xdut.gate xdut.gate xdut.onb xdut.gate xdut.ctrl xdut.ctrl on on xdut.gate on on mg xmid.onb mg xmid.ctrl xmid.ctrl on on mg mg )
set sources = ( vdd vss b vdd vss xdut.bottom xdut.top xdut.bottom vdd xdut.bottom xdut.bottom vdd vss vdd vss xmid.bottom xmid.top xmid.bottom vdd xmid.bottom xmid.bottom mfar )
set bulks = ( vdd vss vss xdut.top vss vss xdut.top vss vdd vss vss vdd vss xmid.top vss vss xmid.top vss vdd vss vss vss )

* scan every device over the whole transient
let i = 1
while i <= 22
  set name = $names[$&i]
  set polarity = $polarities[$&i]
  set nd = $drains[$&i]
  set ng = $gates[$&i]
  set ns = $sources[$&i]
  set nb = $bulks[$&i]
  let vgs = v($ng) - v($ns)
  let vgd = v($ng) - v($nd)
  let vds = v($nd) - v($ns)
  let vgb = v($ng) - v($nb)
  let on = (($polarity*vgs gt threshold) + ($polarity*vgd gt threshold)) gt 0
  let peak_vgs = vecmax(abs(vgs)*on)
  let peak_vgd = vecmax(abs(vgd)*on)
  let peak_vds = vecmax(abs(vds)*on)
  let peak_vgb = vecmax(abs(vgb)*(1 - on))
  echo "$name: vgs $&peak_vgs vgd $&peak_vgd vds $&peak_vds vgb_off $&peak_vgb"
  if peak_vgs > vgs_max
    let vgs_max = peak_vgs
    set worst_vgs = $name
  end
  if peak_vgd > vgd_max
    let vgd_max = peak_vgd
    set worst_vgd = $name
  end
  if peak_vds > vds_max
    let vds_max = peak_vds
    set worst_vds = $name
  end
  if peak_vgb > vgb_max
    let vgb_max = peak_vgb
    set worst_vgb = $name
  end
  let i = i + 1
end

* boosted swing for reference
let boost_max = vecmax(v(xdut.gate))
let mid_boost_max = vecmax(v(mg))
echo "worst devices: vgs $worst_vgs, vgd $worst_vgd, vds $worst_vds, vgb $worst_vgb"
echo "gate_max_v = $&boost_max"
echo "mid_gate_max_v = $&mid_boost_max"
echo "vgs_max = $&vgs_max"
echo "vgd_max = $&vgd_max"
echo "vds_max = $&vds_max"
echo "vgb_max = $&vgb_max"
.endc
.end
