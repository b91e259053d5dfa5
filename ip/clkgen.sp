* Two-phase clock generator with mod-3 rotation

.subckt clkinv A Y VDD VSS wp=1.2u wn=0.6u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
.ends clkinv

.subckt clknor A B Y VDD VSS wp=2.4u wn=0.6u l=0.13u
XPA mid A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XPB Y B mid VDD sg13_lv_pmos w={wp} l={l} ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XNA Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
XNB Y B VSS VSS sg13_lv_nmos w={wn} l={l} ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
.ends clknor

.subckt clknand A B Y VDD VSS wp=0.6u wn=0.6u l=0.13u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XPB Y B VDD VDD sg13_lv_pmos w={wp} l={l} ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XNA Y A mid VSS sg13_lv_nmos w={wn} l={l} ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
XNB mid B VSS VSS sg13_lv_nmos w={wn} l={l} ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
.ends clknand

.subckt tgate A Y C CB VDD VSS wp=0.6u wn=0.3u
XN Y C A VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
XP Y CB A VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
.ends tgate

.subckt clkgen CLK P1 P1E P2 P2E XS_F0 XS_F1 XS_F2 XS_FE0 XS_FE1 XS_FE2
+ YD_S0 YD_S1 YD_S2 YD_SE0 YD_SE1 YD_SE2 YD_F0 YD_F1 YD_F2 YD_FE0 YD_FE1 YD_FE2 VDD VSS

* Every edge follows one of three events after a CLK edge: the CLK edge itself (early phase falls), dly1 (late
* phase falls, frames precharge) and dly2 (new phase rises, frames evaluate). Each delay is an RC squared by an
* inverter.

* early lead
XR1 CLK ramp1 VSS rppd w=0.5u l=105u  $ 55 kOhm, about 3.5 to 7 ns lead over the corners
XC1 ramp1 VSS cap_cmim w=8.2u l=8.2u  $ 100 fF
XSQ1 ramp1 dly1_b VDD VSS clkinv wp=1.2u wn=0.6u  $ also drives P2 and the precharge
XD1 dly1_b dly1 VDD VSS clkinv wp=1.2u wn=0.6u  $ drives P1 and the gap RC

* non-overlap gap
XR2 dly1 ramp2 VSS rppd w=0.5u l=125u  $ 65 kOhm
XC2 ramp2 VSS cap_cmim w=11.5u l=11.5u  $ 200 fF, about 8 to 15 ns gap over the corners
XSQ2 ramp2 dly2_b VDD VSS clkinv wp=1.2u wn=0.6u  $ also drives P2 and the frame discharge
XD2 dly2_b dly2 VDD VSS clkinv wp=1.2u wn=0.6u  $ drives P1, P1E, P2E and the precharge

* phases
* Keep the input that switches first on the rail side of each stack, so the inner node is never left floating
* at a rail and kicked past it by the other gate.
XP1 dly1 dly2 P1 VDD VSS clknor wp=4.8u wn=1.2u  $ 150 fF load in about 0.5 ns
XP2 dly1_b dly2_b P2 VDD VSS clknor wp=4.8u wn=1.2u  $ as XP1
XP1E CLK dly2 P1E VDD VSS clknor wp=2.4u wn=0.6u  $ 60 fF load
XP2EN dly2 CLK p2e_b VDD VSS clknand wp=0.6u wn=0.6u l=0.26u  $ double L, the latch gates need no sharp edge
XP2E p2e_b P2E VDD VSS clkinv wp=1.2u wn=0.6u  $ 60 fF load

* gap windows
XGAP P1 P2 p_none VDD VSS clknor wp=0.6u wn=0.3u l=0.5u  $ long, so the edge takes about 0.3 ns
XGAPE P1E P2E pe_none VDD VSS clknor wp=0.6u wn=0.3u l=0.5u  $ as XGAP
XFEO P1E CLK fe_off VDD VSS clknor wp=0.6u wn=0.3u l=0.4u  $ as XGAP, a little faster for the YD_FE rise

* store YD_F0 and YD_F1 during P2E for the next cycle
XL1 YD_F0 next1 P2E p2e_b VDD VSS tgate wp=0.3u wn=0.15u  $ small, so it takes its charge slowly from YD_F0
XL2 YD_F1 next2 P2E p2e_b VDD VSS tgate wp=0.3u wn=0.15u  $ as XL1
XCL1 next1 VSS cap_cmim w=2u l=2u  $ 6 fF holds the node for a half period and damps the TG kick
XCL2 next2 VSS cap_cmim w=2u l=2u  $ as XCL1
XL1I next1 next1_b VDD VSS clkinv wp=0.6u wn=0.6u l=0.26u  $ sinks the frame discharge, double L for a slow edge
XL2I next2 next2_b VDD VSS clkinv wp=0.6u wn=0.6u l=0.26u  $ as XL1I
* The frame after YD_F2 is YD_F0, and also the one after no frame or two frames, so a bad state clears.
XL0N next2_b next1_b next0_b VDD VSS clknand wp=0.6u wn=0.6u l=0.26u  $ as XL1I
XCL0 next0_b VSS cap_cmim w=2u l=2u  $ 6 fF, otherwise next0_b switches in 50 ps with only XFS0 on it

* frames, precharged in the gap after P2 and discharged from the dly2_b rise to the P2 rise
* Discharge from dly2_b, one stage ahead of P1, so YD_F and XS_F follow the P1 rise instead of lagging it.
* The latch opens two stages after dly2_b falls, so a frame never sees its next value change while it evaluates.
XRST dly1_b dly2 reset_b VDD VSS clknand wp=0.6u wn=0.6u l=0.26u  $ double L, its load is three small gates
XFR0 frame0_b reset_b VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ double L slows YD_F to 0.3 ns, still charges 24 fF well within the gap
XFR1 frame1_b reset_b VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as XFR0
XFR2 frame2_b reset_b VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as XFR0
XFS0 frame0_b dly2_b next0_b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ only pulls down, the precharge gives the high
XFS1 frame1_b dly2_b next1_b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as XFS0
XFS2 frame2_b dly2_b next2_b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as XFS0
* The frame nodes float for a whole p2 and see the phase edges through three gates, so they carry 24 fF.
XCF0 frame0_b VSS cap_cmim w=4u l=4u  $ 24 fF keeps the coupled kick near 40 mV
XCF1 frame1_b VSS cap_cmim w=4u l=4u  $ as XCF0
XCF2 frame2_b VSS cap_cmim w=4u l=4u  $ as XCF0
XFD0 frame0_b YD_F0 VDD VSS clkinv wp=0.9u wn=0.3u  $ 10 fF, YD_FE and the next-state latch in 0.3 to 0.6 ns
XFD1 frame1_b YD_F1 VDD VSS clkinv wp=0.9u wn=0.3u  $ as XFD0
XFD2 frame2_b YD_F2 VDD VSS clkinv wp=0.9u wn=0.3u  $ as XFD0

* xs flips, P1 in the frame one index up, P2 in the frame one index down
* A low output outside its phase is set by p_none in every gap and then held by the pass device, whose ends
* both sit at VSS.
XXA0 XS_F0 frame1_b P1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ 30 fF in about 0.6 ns
XXA1 XS_F1 frame2_b P1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ as XXA0
XXA2 XS_F2 frame0_b P1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ as XXA0
XXB0 XS_F0 frame2_b P2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ as XXA0
XXB1 XS_F1 frame0_b P2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ as XXA0
XXB2 XS_F2 frame1_b P2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ as XXA0
XXG0 XS_F0 p_none VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ finishes the fall below the PMOS threshold
XXG1 XS_F1 p_none VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as XXG0
XXG2 XS_F2 p_none VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as XXG0

* yd samples, p2 of the frame one index up
* The precharge at the P2 fall turns on the NMOS, which takes the output below the PMOS threshold.
XYS0 YD_S0 frame1_b P2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ 30 fF in about 0.5 ns
XYS1 YD_S1 frame2_b P2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ as XYS0
XYS2 YD_S2 frame0_b P2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ as XYS0
XYSN0 YD_S0 frame1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds low outside its frame
XYSN1 YD_S1 frame2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as XYSN0
XYSN2 YD_S2 frame0_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as XYSN0

* early outputs, cut from their late ones by pe_none and fe_off
XXE0 XS_FE0 pe_none XS_F0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 10 fF behind the XS_F edge
XXE1 XS_FE1 pe_none XS_F1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as XXE0
XXE2 XS_FE2 pe_none XS_F2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as XXE0
XXEL0 XS_FE0 pe_none VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ narrow and long, the fall stays above 0.3 ns at ff_hot
XXEL1 XS_FE1 pe_none VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as XXEL0
XXEL2 XS_FE2 pe_none VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as XXEL0
XYE0 YD_SE0 pe_none YD_S0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as XXE0
XYE1 YD_SE1 pe_none YD_S1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as XXE0
XYE2 YD_SE2 pe_none YD_S2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as XXE0
XYEL0 YD_SE0 pe_none VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as XXEL0
XYEL1 YD_SE1 pe_none VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as XXEL0
XYEL2 YD_SE2 pe_none VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as XXEL0
XYF0 YD_FE0 fe_off YD_F0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum, 10 fF load
XYF1 YD_FE1 fe_off YD_F1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum, 10 fF load
XYF2 YD_FE2 fe_off YD_F2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum, 10 fF load
XYFL0 YD_FE0 fe_off VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ narrow, the fall stays above 0.3 ns
XYFL1 YD_FE1 fe_off VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as XYFL0
XYFL2 YD_FE2 fe_off VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as XYFL0
.ends clkgen
