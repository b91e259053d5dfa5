* Two-phase clock generator with mod-3 rotation

.subckt clkinv A Y VDD VSS wp=0.6u wn=0.3u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w={wp} l={l} ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XN Y A VSS VSS sg13_lv_nmos w={wn} l={l} ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
.ends clkinv

* A sits on the rail side of the NMOS stack
.subckt clknand A B Y VDD VSS wp=0.6u wn=0.6u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XNA mid A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
XNB Y B mid VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
.ends clknand

.subckt clknor3 A B C Y VDD VSS wp=0.9u wn=0.3u
XPA mid1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XPB mid2 B mid1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XPC Y C mid2 VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
XNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
.ends clknor3

* static latch, transparent while EN is high, Y is the inverse of D
* The keeper is long and narrow, so the gate that writes through the transmission gate always wins.
.subckt clklatch D S Y EN ENB VDD VSS
XTN S EN D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ writes the keeper over in 0.2 ns
XTP S ENB D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as XTN
XIP Y S VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u  $ about 17 small gate inputs on a frame
XIN Y S VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  $ as XIP
XKP S Y VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper, about a tenth of the writer
XKN S Y VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ as XKP
.ends clklatch

* phase P passed to Y while F is high, Y held low otherwise
.subckt clkpass P Y F FB VDD VSS wn=0.3u wp=0.6u
XTN Y F P VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
XTP Y FB P VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XPD Y FB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ only holds, the phase is low whenever F moves
.ends clkpass

* PA passed while FA is high, PB while FB is high, Y held low while neither is
* The stack node is tied to Y or to VSS in every one-hot state, so it never floats.
.subckt clkpass2 PA PB Y FA FAB FB FBB VDD VSS wn=0.3u wp=0.6u
XTNA Y FA PA VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
XTPA Y FAB PA VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XTNB Y FB PB VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={0.34u*wn} as={0.34u*wn} pd={2*wn+0.68u} ps={2*wn+0.68u}  $ set per instance
XTPB Y FBB PB VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={0.34u*wp} as={0.34u*wp} pd={2*wp+0.68u} ps={2*wp+0.68u}  $ set per instance
XPDB Y FBB mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ only holds, as in clkpass
XPDA mid FAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as XPDB
.ends clkpass2

.subckt clkdelay A Y VDD VSS l=1.5u c=4u
XP Y A VDD VDD sg13_lv_pmos w=0.6u l={l} ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ long, so the delay comes from the channel
XN Y A VSS VSS sg13_lv_nmos w=0.3u l={l} ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as XP
XC Y VSS cap_cmim w={c} l={c}  $ set per instance
.ends clkdelay

.subckt clkgen CLK P1 P1E P2 P2E XS_F0 XS_F1 XS_F2 XS_FE0 XS_FE1 XS_FE2
+ YD_S0 YD_S1 YD_S2 YD_SE0 YD_SE1 YD_SE2 YD_F0 YD_F1 YD_F2 YD_FE0 YD_FE1 YD_FE2 VDD VSS

* delay line
* Each stage charges its own capacitor, which swamps the channel charge that the input edge couples into
* the node (about 180 mV past the rails without it). Long channels keep the stage delay within about 15 %
* over the corners.
XD1 CLK s1 VDD VSS clkinv wp=0.6u wn=0.3u  $ buffers CLK, also gives the early phase fall of P1E
XD2 s1 s2 VDD VSS clkdelay l=1u c=5.5u  $ 45 fF, takes the sharp edge of s1 with less kick
XD3 s2 s3 VDD VSS clkdelay l=1.5u c=4u  $ 24 fF, about 2.5 ns
XD4 s3 s4 VDD VSS clkdelay l=1.5u c=4u  $ as XD3
XD5 s4 s5 VDD VSS clkdelay l=1.5u c=4u  $ as XD3
XD6 s5 s6 VDD VSS clkdelay l=1.5u c=4u  $ as XD3
XD7 s6 s7 VDD VSS clkdelay l=1.5u c=4u  $ as XD3

* phases
* P1 is s3 and s7 high, P2 is s4 and s6 high. The early phases fall with s1 and s2, two stages ahead of
* their late phases, and rise with them. Each gap is three stages.
XP1B s3 s7 p1_b VDD VSS clknand wp=0.6u wn=0.6u  $ drives the P1 driver
XP1 p1_b P1 VDD VSS clkinv wp=2.4u wn=1.2u  $ 150 fF and the hot rotating outputs
XP2B s4 s6 p2_b VDD VSS clknand wp=0.6u wn=0.6u  $ as XP1B, also three latch enables
XP2 p2_b P2 VDD VSS clkinv wp=2.4u wn=1.2u  $ as XP1
XP1EB s1 s7 p1e_b VDD VSS clknand wp=0.6u wn=0.6u  $ drives the P1E driver and XFEO
XP1E p1e_b P1E VDD VSS clkinv wp=1.2u wn=0.6u  $ 60 fF and the hot early outputs
XP2EB s2 s6 p2e_b VDD VSS clknand wp=0.6u wn=0.6u  $ as XP1EB
XP2E p2e_b P2E VDD VSS clkinv wp=1.2u wn=0.6u  $ as XP1E

* frame windows
* gap is high only between the P2 fall and the P1 rise. It is made from P1 and P2 themselves, and the
* slaves open only once gap_b has fallen, so the frame moves after every signal it gates is low.
* P1 sits on the rail side of the gap stack because it turns off while the other two devices are on, which
* leaves no inner node floating at VDD.
XGAP P1 CLK P2 gap VDD VSS clknor3 wp=0.9u wn=0.3u  $ drives gap_b only
XGAPB gap gap_b VDD VSS clkinv wp=0.6u wn=0.3u  $ three latch enables, three pass gates
XGAPD gap_b gap_d VDD VSS clkinv wp=0.6u wn=0.3u  $ three latch enables
XFEO p1e_b s1 fe_on VDD VSS clknand wp=0.6u wn=0.6u  $ P1E or CLK, three pass gates

* frame register, masters load in P2, slaves in the gap
* The next frame is one index up, and frame 0 follows when neither frame 0 nor frame 1 is hot, so no frame
* or two frames clear within two cycles.
XN0 frame0_b frame1_b next0_b_in VDD VSS clknand wp=0.6u wn=0.6u  $ one latch input
XM0 next0_b_in next0_b next0 P2 p2_b VDD VSS clklatch
XM1 frame0_b next1_b next1 P2 p2_b VDD VSS clklatch
XM2 frame1_b next2_b next2 P2 p2_b VDD VSS clklatch
XS0 next0 slave0 frame0_b gap_d gap_b VDD VSS clklatch
XS1 next1 slave1 frame1_b gap_d gap_b VDD VSS clklatch
XS2 next2 slave2 frame2_b gap_d gap_b VDD VSS clklatch
XF0 frame0_b frame0 VDD VSS clkinv wp=0.9u wn=0.45u  $ eight pass-gate inputs
XF1 frame1_b frame1 VDD VSS clkinv wp=0.9u wn=0.45u  $ as XF0
XF2 frame2_b frame2 VDD VSS clkinv wp=0.9u wn=0.45u  $ as XF0

* xs flips, P1 in the frame one index up, P2 in the frame one index down
XXS0 P1 P2 XS_F0 frame1 frame1_b frame2 frame2_b VDD VSS clkpass2 wn=0.6u wp=1.2u  $ 30 fF
XXS1 P1 P2 XS_F1 frame2 frame2_b frame0 frame0_b VDD VSS clkpass2 wn=0.6u wp=1.2u  $ as XXS0
XXS2 P1 P2 XS_F2 frame0 frame0_b frame1 frame1_b VDD VSS clkpass2 wn=0.6u wp=1.2u  $ as XXS0
XXE0 P1E P2E XS_FE0 frame1 frame1_b frame2 frame2_b VDD VSS clkpass2 wn=0.3u wp=0.6u  $ 10 fF
XXE1 P1E P2E XS_FE1 frame2 frame2_b frame0 frame0_b VDD VSS clkpass2 wn=0.3u wp=0.6u  $ as XXE0
XXE2 P1E P2E XS_FE2 frame0 frame0_b frame1 frame1_b VDD VSS clkpass2 wn=0.3u wp=0.6u  $ as XXE0

* yd samples, p2 of the frame one index up
XYS0 P2 YD_S0 frame1 frame1_b VDD VSS clkpass wn=0.6u wp=1.2u  $ 30 fF
XYS1 P2 YD_S1 frame2 frame2_b VDD VSS clkpass wn=0.6u wp=1.2u  $ as XYS0
XYS2 P2 YD_S2 frame0 frame0_b VDD VSS clkpass wn=0.6u wp=1.2u  $ as XYS0
XYE0 P2E YD_SE0 frame1 frame1_b VDD VSS clkpass wn=0.3u wp=0.6u  $ 10 fF
XYE1 P2E YD_SE1 frame2 frame2_b VDD VSS clkpass wn=0.3u wp=0.6u  $ as XYE0
XYE2 P2E YD_SE2 frame0 frame0_b VDD VSS clkpass wn=0.3u wp=0.6u  $ as XYE0

* yd flips, p1 and p2 of the frame, the early one ending at the CLK fall
XYF0 gap_b YD_F0 frame0 frame0_b VDD VSS clkpass wn=0.3u wp=0.6u  $ 10 fF
XYF1 gap_b YD_F1 frame1 frame1_b VDD VSS clkpass wn=0.3u wp=0.6u  $ as XYF0
XYF2 gap_b YD_F2 frame2 frame2_b VDD VSS clkpass wn=0.3u wp=0.6u  $ as XYF0
XYG0 fe_on YD_FE0 frame0 frame0_b VDD VSS clkpass wn=0.3u wp=0.6u  $ as XYF0
XYG1 fe_on YD_FE1 frame1 frame1_b VDD VSS clkpass wn=0.3u wp=0.6u  $ as XYF0
XYG2 fe_on YD_FE2 frame2 frame2_b VDD VSS clkpass wn=0.3u wp=0.6u  $ as XYF0

* estimated wire loads
Cwp1b p1_b VSS 2f
Cwp2b p2_b VSS 3f
Cwp1eb p1e_b VSS 2f
Cwp2eb p2e_b VSS 2f
Cwgap gap VSS 2f
Cwgapb gap_b VSS 3f
Cwfeon fe_on VSS 2f
Cwf0 frame0 VSS 4f
Cwf1 frame1 VSS 4f
Cwf2 frame2 VSS 4f
Cwf0b frame0_b VSS 4f
Cwf1b frame1_b VSS 4f
Cwf2b frame2_b VSS 4f
.ends clkgen
