* OTA loop stability in every switched configuration
.include ../ip/bias.sp
.include ../ip/ota_fc.sp

* supplies and references
VDD vdd 0 {vdd}
VMID vmid 0 {vdd/2}
VVG vg 0 0.3

* Every switch is modelled as its on NMOS. Single switches at VG level have their gate on VDD, as in the circuit.
* Bootstrapped switches have their gate held one VDD above the VMID level of their driven side.
VBOOT vboot 0 {1.5*vdd}

* The summing node has no resistive DC path, so the capacitive configurations get a 1 GH choke and 1 GOhm
* resistors that only set the DC output to VMID. Each loop is broken between its summing node s_k and the OTA
* input inn_k by a 0 V probe, and a second run injects current there (Middlebrook double injection). This keeps
* the operating point and takes the loading on both sides of the break into account.
VCHOKE vchoke 0 {0.6-vdd/2}

* Each configuration has its own bias block so that the simultaneous injections cannot couple through the bias lines.

* 1. xs flip phase: C_h in feedback, tone DAC on the summing node, Ca on the output
IBIAS_1 vdd ibias_1 10u
XBIAS_1 ibias_1 vbp_1 vbpc_1 vbnc_1 vbn_1 vdd 0 bias
XOTA_1 vg inn_1 out_1 vbp_1 vbpc_1 vbnc_1 vbn_1 vdd 0 ota_fc
VPRB_1 inn_1 s_1 DC 0 AC 1
IINJ_1 0 s_1 DC 0 AC 0
Xb_1 out_1 vboot hb_1 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xh_1 ht_1 hb_1 cap_cmim w=25.6u l=25.6u
Xt_1 ht_1 vdd s_1 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdac_1 s_1 vmid cap_cmim w=20.9u l=20.9u
Xa_1 out_1 vboot ca_1 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xca_1 vg ca_1 cap_cmim w=36.9u l=36.9u
LCH_1 out_1 ch_1 1G
RCH1_1 ch_1 s_1 1G
RCH2_1 s_1 vchoke 1G
CWOUT_1 out_1 0 20f  $ estimated wire load
CWSUM_1 s_1 0 10f  $ estimated wire load

* 2. xs hold phase: C_h in feedback, x2 sample cap and Cs2 on the output
IBIAS_2 vdd ibias_2 10u
XBIAS_2 ibias_2 vbp_2 vbpc_2 vbnc_2 vbn_2 vdd 0 bias
XOTA_2 vg inn_2 out_2 vbp_2 vbpc_2 vbnc_2 vbn_2 vdd 0 ota_fc
VPRB_2 inn_2 s_2 DC 0 AC 1
IINJ_2 0 s_2 DC 0 AC 0
Xb_2 out_2 vboot hb_2 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xh_2 ht_2 hb_2 cap_cmim w=25.6u l=25.6u
Xt_2 ht_2 vdd s_2 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xx_2 out_2 vboot xb_2 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xx_2 vg xb_2 cap_cmim w=25.6u l=25.6u
Xc_2 out_2 vboot cb_2 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xc_2 vg cb_2 cap_cmim w=25.6u l=25.6u
LCH_2 out_2 ch_2 1G
RCH1_2 ch_2 s_2 1G
RCH2_2 s_2 vchoke 1G
CWOUT_2 out_2 0 20f  $ estimated wire load
CWSUM_2 s_2 0 10f  $ estimated wire load

* 3. x2 flip phase: C_h in feedback, Cb on the output
IBIAS_3 vdd ibias_3 10u
XBIAS_3 ibias_3 vbp_3 vbpc_3 vbnc_3 vbn_3 vdd 0 bias
XOTA_3 vg inn_3 out_3 vbp_3 vbpc_3 vbnc_3 vbn_3 vdd 0 ota_fc
VPRB_3 inn_3 s_3 DC 0 AC 1
IINJ_3 0 s_3 DC 0 AC 0
Xb_3 out_3 vboot hb_3 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xh_3 s_3 hb_3 cap_cmim w=25.6u l=25.6u
Xc_3 out_3 vboot cb_3 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xcb_3 vg cb_3 cap_cmim w=57.45u l=57.45u
LCH_3 out_3 ch_3 1G
RCH1_3 ch_3 s_3 1G
RCH2_3 s_3 vchoke 1G
CWOUT_3 out_3 0 20f  $ estimated wire load
CWSUM_3 s_3 0 10f  $ estimated wire load

* 4. x2 sample phase: unity-gain reset, C_h on the summing node
IBIAS_4 vdd ibias_4 10u
XBIAS_4 ibias_4 vbp_4 vbpc_4 vbnc_4 vbn_4 vdd 0 bias
XOTA_4 vg inn_4 out_4 vbp_4 vbpc_4 vbnc_4 vbn_4 vdd 0 ota_fc
VPRB_4 inn_4 s_4 DC 0 AC 1
IINJ_4 0 s_4 DC 0 AC 0
Xr_4 s_4 vdd out_4 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xh_4 s_4 hb_4 cap_cmim w=25.6u l=25.6u
Xb_4 vmid vboot hb_4 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
CWOUT_4 out_4 0 20f  $ estimated wire load
CWSUM_4 s_4 0 10f  $ estimated wire load

* 5. core p1: unity-gain reset, Ca and Cb on the summing node
IBIAS_5 vdd ibias_5 10u
XBIAS_5 ibias_5 vbp_5 vbpc_5 vbnc_5 vbn_5 vdd 0 bias
XOTA_5 vg inn_5 out_5 vbp_5 vbpc_5 vbnc_5 vbn_5 vdd 0 ota_fc
VPRB_5 inn_5 s_5 DC 0 AC 1
IINJ_5 0 s_5 DC 0 AC 0
Xr_5 s_5 vdd out_5 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xca_5 s_5 ca_5 cap_cmim w=36.9u l=36.9u
Xa_5 vmid vboot ca_5 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xcb_5 s_5 cb_5 cap_cmim w=57.45u l=57.45u
Xc_5 vmid vboot cb_5 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
CWOUT_5 out_5 0 20f  $ estimated wire load
CWSUM_5 s_5 0 10f  $ estimated wire load

* 6. core p2: Cb in feedback, Ca to y[n-2], yd sample cap and Cs1 on the output
IBIAS_6 vdd ibias_6 10u
XBIAS_6 ibias_6 vbp_6 vbpc_6 vbnc_6 vbn_6 vdd 0 bias
XOTA_6 vg inn_6 out_6 vbp_6 vbpc_6 vbnc_6 vbn_6 vdd 0 ota_fc
VPRB_6 inn_6 s_6 DC 0 AC 1
IINJ_6 0 s_6 DC 0 AC 0
Xc_6 out_6 vboot cb_6 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xcb_6 s_6 cb_6 cap_cmim w=57.45u l=57.45u
Xca_6 s_6 ca_6 cap_cmim w=36.9u l=36.9u
Xa_6 vmid vboot ca_6 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xy_6 out_6 vboot yb_6 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xy_6 yt_6 yb_6 cap_cmim w=25.6u l=25.6u
Xe_6 yt_6 vdd vg 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xs1_6 out_6 vboot sb_6 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xs1_6 vg sb_6 cap_cmim w=25.6u l=25.6u
LCH_6 out_6 ch_6 1G
RCH1_6 ch_6 s_6 1G
RCH2_6 s_6 vchoke 1G
CWOUT_6 out_6 0 20f  $ estimated wire load
CWSUM_6 s_6 0 10f  $ estimated wire load

* 7. yd flip phase in p2: C_h in feedback, Ca and the YD load on the output
IBIAS_7 vdd ibias_7 10u
XBIAS_7 ibias_7 vbp_7 vbpc_7 vbnc_7 vbn_7 vdd 0 bias
XOTA_7 vg inn_7 out_7 vbp_7 vbpc_7 vbnc_7 vbn_7 vdd 0 ota_fc
VPRB_7 inn_7 s_7 DC 0 AC 1
IINJ_7 0 s_7 DC 0 AC 0
Xb_7 out_7 vboot hb_7 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xh_7 ht_7 hb_7 cap_cmim w=25.6u l=25.6u
Xt_7 ht_7 vdd s_7 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xa_7 out_7 vboot ca_7 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xca_7 vg ca_7 cap_cmim w=36.9u l=36.9u
LCH_7 out_7 ch_7 1G
RCH1_7 ch_7 s_7 1G
RCH2_7 s_7 vchoke 1G
XCYD_7 out_7 0 cap_cmim w=31.4u l=31.4u
CWOUT_7 out_7 0 50f  $ estimated wire load, shrot3 output and the run to apcore
CWSUM_7 s_7 0 10f  $ estimated wire load

* 8. yd flip phase in p1: C_h in feedback, the YD load, wiring and off switches on the output
* Ca takes YD in p2 alone, so in p1 the YD load is all that the OTA drives beside its own feedback network. The off
* switches are the two idle flips and Ca's, each an NMOS held off with its far side on a quiet node.
IBIAS_8 vdd ibias_8 10u
XBIAS_8 ibias_8 vbp_8 vbpc_8 vbnc_8 vbn_8 vdd 0 bias
XOTA_8 vg inn_8 out_8 vbp_8 vbpc_8 vbnc_8 vbn_8 vdd 0 ota_fc
VPRB_8 inn_8 s_8 DC 0 AC 1
IINJ_8 0 s_8 DC 0 AC 0
Xb_8 out_8 vboot hb_8 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xh_8 ht_8 hb_8 cap_cmim w=25.6u l=25.6u
Xt_8 ht_8 vdd s_8 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xf1_8 out_8 0 vmid 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xf2_8 out_8 0 vmid 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xa_8 out_8 0 vmid 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xt1_8 vg 0 s_8 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xt2_8 vg 0 s_8 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
LCH_8 out_8 ch_8 1G
RCH1_8 ch_8 s_8 1G
RCH2_8 s_8 vchoke 1G
XCYD_8 out_8 0 cap_cmim w=31.4u l=31.4u
CWOUT_8 out_8 0 50f  $ estimated wire load, shrot3 output and the run to apcore
CWSUM_8 s_8 0 13f  $ estimated wire load

* 9. summer p1: Cs1 and Cs2 flipped onto the output, pin and detector on the output
IBIAS_9 vdd ibias_9 10u
XBIAS_9 ibias_9 vbp_9 vbpc_9 vbnc_9 vbn_9 vdd 0 bias
XOTA_9 vg inn_9 out_9 vbp_9 vbpc_9 vbnc_9 vbn_9 vdd 0 ota_fc
VPRB_9 inn_9 s_9 DC 0 AC 1
IINJ_9 0 s_9 DC 0 AC 0
Xs1_9 s_9 b1_9 cap_cmim w=25.6u l=25.6u
Xf1_9 out_9 vboot b1_9 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xs2_9 s_9 b2_9 cap_cmim w=25.6u l=25.6u
Xf2_9 out_9 vboot b2_9 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cpin_9 out_9 0 1p
Xd_9 out_9 vboot db_9 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xd_9 dt_9 db_9 cap_cmim w=18.2u l=18.2u
Xdt_9 dt_9 vdd vg 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
LCH_9 out_9 ch_9 1G
RCH1_9 ch_9 s_9 1G
RCH2_9 s_9 vchoke 1G
CWOUT_9 out_9 0 30f  $ estimated wire load
CWSUM_9 s_9 0 10f  $ estimated wire load

* 10. summer p2: unity-gain reset, Cs1 and Cs2 on the summing node, pin load on the output
IBIAS_10 vdd ibias_10 10u
XBIAS_10 ibias_10 vbp_10 vbpc_10 vbnc_10 vbn_10 vdd 0 bias
XOTA_10 vg inn_10 out_10 vbp_10 vbpc_10 vbnc_10 vbn_10 vdd 0 ota_fc
VPRB_10 inn_10 s_10 DC 0 AC 1
IINJ_10 0 s_10 DC 0 AC 0
Xr_10 s_10 vdd out_10 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xs1_10 s_10 b1_10 cap_cmim w=25.6u l=25.6u
Xm1_10 vmid vboot b1_10 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xs2_10 s_10 b2_10 cap_cmim w=25.6u l=25.6u
Xm2_10 vmid vboot b2_10 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cpin_10 out_10 0 1p
CWOUT_10 out_10 0 30f  $ estimated wire load
CWSUM_10 s_10 0 10f  $ estimated wire load

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* run 1: voltage injection
ac dec 20 1k 2g
set voltage_run = "$curplot"

* run 2: current injection
alter @VPRB_1[acmag] = 0
alter @IINJ_1[acmag] = 1
alter @VPRB_2[acmag] = 0
alter @IINJ_2[acmag] = 1
alter @VPRB_3[acmag] = 0
alter @IINJ_3[acmag] = 1
alter @VPRB_4[acmag] = 0
alter @IINJ_4[acmag] = 1
alter @VPRB_5[acmag] = 0
alter @IINJ_5[acmag] = 1
alter @VPRB_6[acmag] = 0
alter @IINJ_6[acmag] = 1
alter @VPRB_7[acmag] = 0
alter @IINJ_7[acmag] = 1
alter @VPRB_8[acmag] = 0
alter @IINJ_8[acmag] = 1
alter @VPRB_9[acmag] = 0
alter @IINJ_9[acmag] = 1
alter @VPRB_10[acmag] = 0
alter @IINJ_10[acmag] = 1
ac dec 20 1k 2g

* combine the runs: Tv = -v(s)/v(inn), Ti = (1 - i)/i where i = -i(VPRB) is the share of the injected
* current that enters the OTA side, and T = (Tv*Ti - 1)/(2 + Tv + Ti)
let tv = -{$voltage_run}.v(s_1)/{$voltage_run}.v(inn_1)
let ti = (1 + i(VPRB_1))/(-i(VPRB_1))
let t_xs_p1 = (tv*ti - 1)/(2 + tv + ti)
let tv = -{$voltage_run}.v(s_2)/{$voltage_run}.v(inn_2)
let ti = (1 + i(VPRB_2))/(-i(VPRB_2))
let t_xs_p2 = (tv*ti - 1)/(2 + tv + ti)
let tv = -{$voltage_run}.v(s_3)/{$voltage_run}.v(inn_3)
let ti = (1 + i(VPRB_3))/(-i(VPRB_3))
let t_x2_p1 = (tv*ti - 1)/(2 + tv + ti)
let tv = -{$voltage_run}.v(s_4)/{$voltage_run}.v(inn_4)
let ti = (1 + i(VPRB_4))/(-i(VPRB_4))
let t_x2_p2 = (tv*ti - 1)/(2 + tv + ti)
let tv = -{$voltage_run}.v(s_5)/{$voltage_run}.v(inn_5)
let ti = (1 + i(VPRB_5))/(-i(VPRB_5))
let t_core_p1 = (tv*ti - 1)/(2 + tv + ti)
let tv = -{$voltage_run}.v(s_6)/{$voltage_run}.v(inn_6)
let ti = (1 + i(VPRB_6))/(-i(VPRB_6))
let t_core_p2 = (tv*ti - 1)/(2 + tv + ti)
let tv = -{$voltage_run}.v(s_7)/{$voltage_run}.v(inn_7)
let ti = (1 + i(VPRB_7))/(-i(VPRB_7))
let t_yd_p2 = (tv*ti - 1)/(2 + tv + ti)
let tv = -{$voltage_run}.v(s_8)/{$voltage_run}.v(inn_8)
let ti = (1 + i(VPRB_8))/(-i(VPRB_8))
let t_yd_p1 = (tv*ti - 1)/(2 + tv + ti)
let tv = -{$voltage_run}.v(s_9)/{$voltage_run}.v(inn_9)
let ti = (1 + i(VPRB_9))/(-i(VPRB_9))
let t_sum_p1 = (tv*ti - 1)/(2 + tv + ti)
let tv = -{$voltage_run}.v(s_10)/{$voltage_run}.v(inn_10)
let ti = (1 + i(VPRB_10))/(-i(VPRB_10))
let t_sum_p2 = (tv*ti - 1)/(2 + tv + ti)

* write the loop gains for stability_pm.py
let re_xs_p1 = real(t_xs_p1)
let im_xs_p1 = imag(t_xs_p1)
let re_xs_p2 = real(t_xs_p2)
let im_xs_p2 = imag(t_xs_p2)
let re_x2_p1 = real(t_x2_p1)
let im_x2_p1 = imag(t_x2_p1)
let re_x2_p2 = real(t_x2_p2)
let im_x2_p2 = imag(t_x2_p2)
let re_core_p1 = real(t_core_p1)
let im_core_p1 = imag(t_core_p1)
let re_core_p2 = real(t_core_p2)
let im_core_p2 = imag(t_core_p2)
let re_yd_p1 = real(t_yd_p1)
let im_yd_p1 = imag(t_yd_p1)
let re_yd_p2 = real(t_yd_p2)
let im_yd_p2 = imag(t_yd_p2)
let re_sum_p1 = real(t_sum_p1)
let im_sum_p1 = imag(t_sum_p1)
let re_sum_p2 = real(t_sum_p2)
let im_sum_p2 = imag(t_sum_p2)
wrdata stability_loop.dat re_xs_p1 im_xs_p1 re_xs_p2 im_xs_p2 re_x2_p1 im_x2_p1 re_x2_p2 im_x2_p2 re_core_p1 im_core_p1 re_core_p2 im_core_p2 re_yd_p1 im_yd_p1 re_yd_p2 im_yd_p2 re_sum_p1 im_sum_p1 re_sum_p2 im_sum_p2

* phase margin at the first unity-gain crossing
* A margin stays at -1000 when its crossing cannot be found, so a broken run can never pass.
let worst_pm_deg = 1e3
foreach loop xs_p1 xs_p2 x2_p1 x2_p2 core_p1 core_p2 yd_p1 yd_p2 sum_p1 sum_p2
  let pm_$loop = -1e3
  let mag = mag(t_$loop)
  let phase = 180/pi*cph(t_$loop)
  meas ac fc_$loop when mag=1 fall=1
  meas ac ph_$loop find phase at=fc_$loop
  let pm_$loop = ph_$loop + 180 - 360*floor((ph_$loop + 360)/360)
  print pm_$loop
  if pm_$loop < worst_pm_deg
    let worst_pm_deg = pm_$loop
  end
end
print worst_pm_deg
.endc
.end
