* Self-calibrating 3fs/8 notch, analog core
.subckt notch_core VDD VSS IBIAS VMID VG CLK IN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ MUTE DAC_SIGN DAC_FULL DAC_ZERO DET_SEL DET_AZ DET_CMP DET
XBIAS IBIAS VBP VBPC VBNC VBN VDD VSS bias
XCLK CLK P1 P1E P2 P2E XS_F0 XS_F1 XS_F2 XS_FE0 XS_FE1 XS_FE2
+ YD_S0 YD_S1 YD_S2 YD_SE0 YD_SE1 YD_SE2 YD_F0 YD_F1 YD_F2 YD_FE0 YD_FE1 YD_FE2 VDD VSS clkgen

* reference decoupling
* The reference buffers see the switched-capacitor charge as spikes that settle within a small part of a phase.
XCDM1 VMID VSS cap_cmim w=81.6u l=81.6u  $ 10 pF
XCDM2 VMID VSS cap_cmim w=81.6u l=81.6u  $ 10 pF
XCDG1 VG VSS cap_cmim w=81.6u l=81.6u  $ 10 pF
XCDG2 VG VSS cap_cmim w=81.6u l=81.6u  $ 10 pF

* shared gate lines of the switches at VMID
XBM1 VMID GP1 P1 VDD VSS midboost
XBM2 VMID GP2 P2 VDD VSS midboost

* logic inputs: each input buffer is a latch that is open in p2, so nothing moves while a charge is taken
XIP2 P2 P2B VDD VSS inv
XLT4 TRIM4 T4B P2 P2B VDD VSS inlatch
XLT3 TRIM3 T3B P2 P2B VDD VSS inlatch
XLT2 TRIM2 T2B P2 P2B VDD VSS inlatch
XLT1 TRIM1 T1B P2 P2B VDD VSS inlatch
XLT0 TRIM0 T0B P2 P2B VDD VSS inlatch
XLMU MUTE LIVE P2 P2B VDD VSS inlatch
XLSG DAC_SIGN SIGNB P2 P2B VDD VSS inlatch
XLFU DAC_FULL FULLB P2 P2B VDD VSS inlatch
XLZE DAC_ZERO ZEROB P2 P2B VDD VSS inlatch
XLSE DET_SEL SELB P2 P2B VDD VSS inlatch
XLAZ DET_AZ AZB P2 P2B VDD VSS inlatch
XLCM DET_CMP CMPB P2 P2B VDD VSS inlatch
XIMU LIVE MUTED VDD VSS inv
XISG SIGNB SIGN VDD VSS inv
XIFU FULLB FULL VDD VSS inv
XIZE ZEROB ZERO VDD VSS inv
XISE SELB SEL VDD VSS inv
XIAZ AZB AZ VDD VSS inv
XICM CMPB CMP VDD VSS inv

* input mute: the xs capacitors sample VMID instead of IN
* The xs capacitors take XIN only in p2, so both switches open in every p1. A switch that stayed on from
* power-up (the input under FORCE) would never charge its boost capacitor.
XGIN MUTED P2B INON VDD VSS nor2
XGMU LIVE P2B MUON VDD VSS nor2
XSIN IN XIN INON VDD VSS bootsw
XSMU VMID XIN MUON VDD VSS bootsw

* x[n] hold with the tone injected into its summing node; xs capacitor i samples on the yd strobe of i-1
XXS XIN X SX VG YD_S2 YD_S0 YD_S1 YD_SE2 YD_SE0 YD_SE1 XS_F0 XS_F1 XS_F2 XS_FE0 XS_FE1 XS_FE2
+ VBP VBPC VBNC VBN VDD VSS shrot3
XDAC SX VMID VG P1 P1E P2 P2E GP1 GP2 SIGN SIGNB FULL FULLB ZERO ZEROB VDD VSS tonedac

* x[n-2], all-pass core, y[n-2]
XX2 X X2 VG P1 P2 P2E VBP VBPC VBNC VBN VDD VSS sh1
XAP X X2 YD Y VG P1 P1E P2 T0B T1B T2B T3B T4B VBP VBPC VBNC VBN VDD VSS apcore
XYD Y YD SY VG YD_S0 YD_S1 YD_S2 YD_SE0 YD_SE1 YD_SE2 YD_F0 YD_F1 YD_F2 YD_FE0 YD_FE1 YD_FE2
+ VBP VBPC VBNC VBN VDD VSS shrot3
* Load YD in both phases. Ca joins it in p2 alone, and in p1 the hold OTA would drive only its feedback network,
* with a unity-gain frequency among its folding poles.
XCYD YD VSS cap_cmim w=31.4u l=31.4u  $ 1.48 pF, p1 margin above 70 deg at ss_cold

* output and residual detector
XSUM Y X OUT VG P1 P2 P2E VBP VBPC VBNC VBN VDD VSS summer
XDET OUT VMID VG P1 P1E SEL AZ CMP DET VBP VBPC VBNC VBN VDD VSS detector

* estimated wire loads on the long runs between stages
CWX X VSS 40f
CWX2 X2 VSS 30f
CWYD YD VSS 30f
CWXIN XIN VSS 20f
CWGP1 GP1 VSS 20f
CWGP2 GP2 VSS 20f
.ends notch_core
