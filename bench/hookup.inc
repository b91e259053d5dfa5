* Whole-circuit hookup: supplies, references, clock, reset and the calibration logic

.include ../ip/notch_core.sp
.include ../ip/apcore.sp
.include ../ip/shrot3.sp
.include ../ip/sh1.sp
.include ../ip/summer.sp
.include ../ip/tonedac.sp
.include ../ip/inlatch.sp
.include ../ip/clkgen.sp
.include ../ip/detector.sp
.include ../ip/midboost.sp

* supplies and references switch on in tramp with every node at 0 V
* VMID and VG come from reference buffers with 2.5 kOhm of output impedance, 50 ns with the 20 pF on chip.
VDD vdd 0 PWL(0 0 {tramp} {vdd})
VMID vmid_src 0 PWL(0 0 {tramp} {vdd/2})
RMID vmid_src vmid 2.5k
VVG vg_src 0 PWL(0 0 {tramp} 0.3)
RVG vg_src vg 2.5k

* The 10 uA reference comes from its own bench supply, so VDD carries the core alone.
VBIAS vbias 0 PWL(0 0 {tramp} {vdd})
IBIAS vbias ibias PWL(0 0 {tramp} 10u)

* clock low (p1) until its first rise at tclk; reset released at trel
VCLK clk_src 0 PULSE(0 {vdd} {tclk} 2n 2n {ts/2-2n} {ts})
RCLK clk_src clk 100
VRST rst_n 0 PWL(0 0 {trel} 0 {trel+2n} {vdd})
VFORCE force 0 PWL(0 0 {tramp} {force*vdd})
VTI4 ti4 0 PWL(0 0 {tramp} {ti4*vdd})
VTI3 ti3 0 PWL(0 0 {tramp} {ti3*vdd})
VTI2 ti2 0 PWL(0 0 {tramp} {ti2*vdd})
VTI1 ti1 0 PWL(0 0 {tramp} {ti1*vdd})
VTI0 ti0 0 PWL(0 0 {tramp} {ti0*vdd})

* signal input through the source resistance
RIN in_src in 2k

XDUT vdd 0 ibias vmid vg clk in out trim4 trim3 trim2 trim1 trim0
+ mute dac_sign dac_full dac_zero det_sel det_az det_cmp det notch_core
COUT out 0 1p

* calibration logic in Icarus
AIN [clk rst_n force ti4 ti3 ti2 ti1 ti0 det] [dclk drst dforce dti4 dti3 dti2 dti1 dti0 ddet] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2})
ACAL [dclk drst dforce dti4 dti3 dti2 dti1 dti0 ddet]
+ [dmute dsign dfull dzero dsel daz dcmp dt4 dt3 dt2 dt1 dt0 ddone] notchcal
.model notchcal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/notch_cal.vvp"]
AOUT [dmute dsign dfull dzero dsel daz dcmp dt4 dt3 dt2 dt1 dt0 ddone]
+ [mute dac_sign dac_full dac_zero det_sel det_az det_cmp trim4 trim3 trim2 trim1 trim0 cal_done] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* Restore the truncation tolerance of 7, which the XSPICE bridges of the logic set to 1.
.option method=gear reltol=1e-4 xtrtol=7
