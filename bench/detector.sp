* Residual detector testbench
.include ../ip/gates.sp
.include ../ip/bootsw.sp
.include ../ip/bias.sp
.include ../ip/detector.sp

.param tcyc=1464.84375n
.param thalf={tcyc/2}
.param doff=1.3m
.param rref=2.5k
.param rsum=47k
.param vreset=0.3
.param kick=1
.option method=gear reltol=1e-4

* Ramp every supply from zero and start the transient from there, because the floating
* capacitor plates leave no DC operating point that ngspice finds reliably.
VDDD vddd 0 PWL(0 0 200n {vdd})
VDDB vddb 0 PWL(0 0 200n {vdd})

* VMID and VG come from reference buffers through 2.5 kOhm, with 20 pF each on chip.
VMID vmid_src 0 PWL(0 0 200n {vdd/2})
RMID vmid_src vmid {rref}
CMID vmid 0 20p
VG vg_src 0 PWL(0 0 200n 0.3)
RVG vg_src vg {rref}
CVG vg 0 20p

* Add the charge that the rest of the circuit puts on VMID and VG when p2 starts. It depends on
* the tone phase, which follows DET_SEL in place: at the compare connection 58 ns after the clock
* rises, VMID is 7.3 mV low and VG 0.3 mV high in the frames of DET_SEL high, and 3.5 mV low and
* 3.7 mV high in the others (calnotch at tt, first vote window). The same charge is used at every corner.
VKICK kp 0 PULSE(0 1 {thalf+6n} 1n 1n 4n {tcyc})
VFRAME fr 0 PULSE(0 1 {3*tcyc+thalf+20n} 1n 1n {4*tcyc} {8*tcyc})
BKMID vmid 0 I={kick*v(kp)*(30u + 33u*v(fr))}
BKVG 0 vg I={kick*v(kp)*(32u - 30u*v(fr))}

* supply the bias block separately, so that VDDD carries the detector alone
IBIAS vddb ibias 10u
XBIAS ibias vbp vbpc vbnc vbn vddb 0 bias

* Drive the phases as clkgen does. P1E falls 5 ns ahead of P1 in 0.5 ns. The strobes change
* in 0.1 ns, 11 ns after P1 falls, as the input latches of notch_core drive them once p2 opens them.
VP1 p1s 0 PULSE(0 {vdd} 5n 2n 2n {thalf-12n} {tcyc})
VP1E p1es 0 PULSE(0 {vdd} 5n 2n 0.5n {thalf-17n} {tcyc})
RP1 p1s p1 200
RP1E p1es p1e 200

* change the strobes after the clock rises: auto-zero, compare, two idle windows
VAZ azs 0 PULSE(0 {vdd} {tcyc+thalf+6n} 0.1n 0.1n {tcyc-0.1n} {4*tcyc})
VCMP cmps 0 PULSE(0 {vdd} {2*tcyc+thalf+6n} 0.1n 0.1n {tcyc-0.1n} {4*tcyc})
VSEL sels 0 PULSE(0 {vdd} {3*tcyc+thalf+6n} 0.1n 0.1n {4*tcyc-0.1n} {8*tcyc})
RAZ azs det_az 200
RCMP cmps det_cmp 200
RSEL sels det_sel 200

* OUT level of each frame around VMID + doff. Decisions 1 to 4 settle the start-up state. Newer
* minus older is then +-0.2 mV in step with DET_SEL (5 to 12), +-0.2 mV against it (13 to 20,
* as +, +, -, -) and +-1 mV both ways (21 to 24).
VLEV lev 0 PWL(0 0 200n {vdd/2+doff-0.1m}
+ 6591.80n {vdd/2+doff-0.1m} 6593.80n {vdd/2+doff+0.1m}
+ 12451.17n {vdd/2+doff+0.1m} 12453.17n {vdd/2+doff-0.1m}
+ 18310.55n {vdd/2+doff-0.1m} 18312.55n {vdd/2+doff+0.1m}
+ 24169.92n {vdd/2+doff+0.1m} 24171.92n {vdd/2+doff-0.1m}
+ 30029.30n {vdd/2+doff-0.1m} 30031.30n {vdd/2+doff+0.1m}
+ 35888.67n {vdd/2+doff+0.1m} 35890.67n {vdd/2+doff-0.1m}
+ 41748.05n {vdd/2+doff-0.1m} 41750.05n {vdd/2+doff+0.1m}
+ 47607.42n {vdd/2+doff+0.1m} 47609.42n {vdd/2+doff-0.1m}
+ 53466.80n {vdd/2+doff-0.1m} 53468.80n {vdd/2+doff+0.1m}
+ 59326.17n {vdd/2+doff+0.1m} 59328.17n {vdd/2+doff-0.1m}
+ 65185.55n {vdd/2+doff-0.1m} 65187.55n {vdd/2+doff+0.1m}
+ 71044.92n {vdd/2+doff+0.1m} 71046.92n {vdd/2+doff-0.1m}
+ 76904.30n {vdd/2+doff-0.1m} 76906.30n {vdd/2+doff+0.1m}
+ 82763.67n {vdd/2+doff+0.1m} 82765.67n {vdd/2+doff+0.3m}
+ 88623.05n {vdd/2+doff+0.3m} 88625.05n {vdd/2+doff+0.1m}
+ 94482.42n {vdd/2+doff+0.1m} 94484.42n {vdd/2+doff-0.1m}
+ 100341.80n {vdd/2+doff-0.1m} 100343.80n {vdd/2+doff+0.1m}
+ 106201.17n {vdd/2+doff+0.1m} 106203.17n {vdd/2+doff+0.3m}
+ 112060.55n {vdd/2+doff+0.3m} 112062.55n {vdd/2+doff+0.1m}
+ 117919.92n {vdd/2+doff+0.1m} 117921.92n {vdd/2+doff-0.1m}
+ 123779.30n {vdd/2+doff-0.1m} 123781.30n {vdd/2+doff+0.9m}
+ 129638.67n {vdd/2+doff+0.9m} 129640.67n {vdd/2+doff-0.1m}
+ 135498.05n {vdd/2+doff-0.1m} 135500.05n {vdd/2+doff-1.1m}
+ 141357.42n {vdd/2+doff-1.1m} 141359.42n {vdd/2+doff-0.1m})

* Model the summer output. OUT follows the level from the start of p1 to 11 ns after its end
* and sits at VG while the summer resets in p2. The 47 kOhm with the 1 pF pin load settles with
* the 50 ns time constant of the flip-around stage in place.
VWIN win 0 PULSE(0 1 5n 2n 5n {thalf-2n} {tcyc})
BSUM outs 0 V={vreset + (v(lev) - vreset)*v(win)}
ROUT outs out {rsum}
COUT out 0 1.03p

XDUT out vmid vg p1 p1e det_sel det_az det_cmp det vbp vbpc vbnc vbn vddd 0 detector
CDET det 0 10f

.save v(xdut.newer) v(det) i(vddd) v(xdut.lp) v(xdut.ln) v(xdut.xs1.tail) v(out) v(vmid) v(vg)
+ @n.xdut.xs1.xmt.nsg13_lv_pmos[vds] @n.xdut.xs1.xmt.nsg13_lv_pmos[vdss]
* Cap the step at 5 ns, because a Newton failure ends the run with the kit's compiled models.
.tran 1n 146484.38n 0 5n uic

* read each decision in the middle of the cycle after its compare, and the latch input 3 ns
* before the compare fires
.meas tran lat1 find par('v(xdut.lp)-v(xdut.ln)') at=10250.91n
.meas tran lat2 find par('v(xdut.lp)-v(xdut.ln)') at=16110.28n
.meas tran lat3 find par('v(xdut.lp)-v(xdut.ln)') at=21969.66n
.meas tran lat4 find par('v(xdut.lp)-v(xdut.ln)') at=27829.03n
.meas tran lat5 find par('v(xdut.lp)-v(xdut.ln)') at=33688.41n
.meas tran lat6 find par('v(xdut.lp)-v(xdut.ln)') at=39547.78n
.meas tran lat7 find par('v(xdut.lp)-v(xdut.ln)') at=45407.16n
.meas tran lat8 find par('v(xdut.lp)-v(xdut.ln)') at=51266.53n
.meas tran lat9 find par('v(xdut.lp)-v(xdut.ln)') at=57125.91n
.meas tran lat10 find par('v(xdut.lp)-v(xdut.ln)') at=62985.28n
.meas tran lat11 find par('v(xdut.lp)-v(xdut.ln)') at=68844.66n
.meas tran lat12 find par('v(xdut.lp)-v(xdut.ln)') at=74704.03n
.meas tran lat13 find par('v(xdut.lp)-v(xdut.ln)') at=80563.41n
.meas tran lat14 find par('v(xdut.lp)-v(xdut.ln)') at=86422.78n
.meas tran lat15 find par('v(xdut.lp)-v(xdut.ln)') at=92282.16n
.meas tran lat16 find par('v(xdut.lp)-v(xdut.ln)') at=98141.53n
.meas tran lat17 find par('v(xdut.lp)-v(xdut.ln)') at=104000.91n
.meas tran lat18 find par('v(xdut.lp)-v(xdut.ln)') at=109860.28n
.meas tran lat19 find par('v(xdut.lp)-v(xdut.ln)') at=115719.66n
.meas tran lat20 find par('v(xdut.lp)-v(xdut.ln)') at=121579.03n
.meas tran lat21 find par('v(xdut.lp)-v(xdut.ln)') at=127438.41n
.meas tran lat22 find par('v(xdut.lp)-v(xdut.ln)') at=133297.78n
.meas tran lat23 find par('v(xdut.lp)-v(xdut.ln)') at=139157.16n
.meas tran lat24 find par('v(xdut.lp)-v(xdut.ln)') at=145016.53n
.meas tran det1 find v(det) at=10986.33n
.meas tran det2 find v(det) at=16845.70n
.meas tran det3 find v(det) at=22705.08n
.meas tran det4 find v(det) at=28564.45n
.meas tran det5 find v(det) at=34423.83n
.meas tran det6 find v(det) at=40283.20n
.meas tran det7 find v(det) at=46142.58n
.meas tran det8 find v(det) at=52001.95n
.meas tran det9 find v(det) at=57861.33n
.meas tran det10 find v(det) at=63720.70n
.meas tran det11 find v(det) at=69580.08n
.meas tran det12 find v(det) at=75439.45n
.meas tran det13 find v(det) at=81298.83n
.meas tran det14 find v(det) at=87158.20n
.meas tran det15 find v(det) at=93017.58n
.meas tran det16 find v(det) at=98876.95n
.meas tran det17 find v(det) at=104736.33n
.meas tran det18 find v(det) at=110595.70n
.meas tran det19 find v(det) at=116455.08n
.meas tran det20 find v(det) at=122314.45n
.meas tran det21 find v(det) at=128173.83n
.meas tran det22 find v(det) at=134033.20n
.meas tran det23 find v(det) at=139892.58n
.meas tran det24 find v(det) at=145751.95n

.meas tran wrong param='(det5 > vdd/2 ? 0 : 1) + (det6 > vdd/2 ? 1 : 0) + (det7 > vdd/2 ? 0 : 1) + (det8 > vdd/2 ? 1 : 0) + (det9 > vdd/2 ? 0 : 1)
+ + (det10 > vdd/2 ? 1 : 0) + (det11 > vdd/2 ? 0 : 1) + (det12 > vdd/2 ? 1 : 0) + (det13 > vdd/2 ? 0 : 1) + (det14 > vdd/2 ? 0 : 1)
+ + (det15 > vdd/2 ? 1 : 0) + (det16 > vdd/2 ? 1 : 0) + (det17 > vdd/2 ? 0 : 1) + (det18 > vdd/2 ? 0 : 1) + (det19 > vdd/2 ? 1 : 0)
+ + (det20 > vdd/2 ? 1 : 0) + (det21 > vdd/2 ? 0 : 1) + (det22 > vdd/2 ? 1 : 0) + (det23 > vdd/2 ? 1 : 0) + (det24 > vdd/2 ? 0 : 1)'

* Chopped and locked parts of the offset, as newer minus older at OUT where DET flips
* The in-step block gives the gain that the alternating residual sees. The against block gives
* the part that follows DET_SEL, and both give the constant part.
.meas tran instep param='(lat5-lat6+lat7-lat8+lat9-lat10+lat11-lat12)/8'
.meas tran against_sel param='(lat13-lat14+lat15-lat16+lat17-lat18+lat19-lat20)/8'
.meas tran against_step param='(lat13+lat14-lat15-lat16+lat17+lat18-lat19-lat20)/8'
.meas tran mean_lat param='(lat5+lat6+lat7+lat8+lat9+lat10+lat11+lat12+lat13+lat14+lat15+lat16+lat17+lat18+lat19+lat20)/16'
.meas tran gain param='(against_sel-instep)/0.2m'
.meas tran gain_step param='-against_step/0.2m'
.meas tran chopped_uv param='1e6*mean_lat/gain'
.meas tran locked_uv param='1e6*against_sel/gain'

* reference levels when the compare connection closes in a frame of each kind
.meas tran xy_up when v(xdut.newer)=0.6 rise=10
.meas tran vmid_xy find v(vmid) when v(xdut.newer)=0.6 rise=10
.meas tran vg_xy find v(vg) when v(xdut.newer)=0.6 rise=10
.meas tran vmid_xy2 find v(vmid) when v(xdut.newer)=0.6 rise=11
.meas tran vg_xy2 find v(vg) when v(xdut.newer)=0.6 rise=11

* average the supply current over two whole frames
.meas tran idd avg i(vddd) from=17578.125n to=29296.875n
.meas tran idd_ua param='-idd*1e6'

* first-stage tail headroom: the least VSD over the run, and VSD above VDSAT while the
* preamplifier settles for decision 3
.meas tran tail_vsd min par('vdd-v(xdut.xs1.tail)') from=5000n to=146000n
.meas tran tail_vsd_mv param='tail_vsd*1e3'
.meas tran tail_vds find @n.xdut.xs1.xmt.nsg13_lv_pmos[vds] at=21969.66n
.meas tran tail_vdsat find @n.xdut.xs1.xmt.nsg13_lv_pmos[vdss] at=21969.66n
.meas tran tail_margin_mv param='(tail_vds-tail_vdsat)*1e3'
.end
