* Residual detector

* Preamplifier stage with resistive common-mode loads, its output offset stored on the
* capacitors that follow it
.subckt det_stage INP INN OUTP OUTN VBP VDD VSS
XMT tail VBP VDD VDD sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u  $ one PMOS bias unit, 10 uA
XMA OUTN INP tail tail sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ near weak inversion for gm and tail headroom at 0.3 V inputs
XMB OUTP INN tail tail sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ near weak inversion for gm and tail headroom at 0.3 V inputs
XLA OUTN cm VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ long for low gds, sets the output level near 0.4 V
XLB OUTP cm VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ long for low gds, sets the output level near 0.4 V
XRA OUTN cm VSS rppd w=0.5u l=866u  $ 450 kOhm, with the load gds gives a gain of 15 to 20
XRB OUTP cm VSS rppd w=0.5u l=866u  $ 450 kOhm, with the load gds gives a gain of 15 to 20
Cwtail tail VSS 5f  $ estimated wire load
Cwoutp OUTP VSS 3f  $ estimated wire load
Cwoutn OUTN VSS 3f  $ estimated wire load
.ends det_stage

* PMOS-input StrongARM latch, fires while CKB is low and resets both outputs low
.subckt det_strongarm INP INN OUTP OUTN CKB VDD VSS
XMT tail CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ strong enough to decide within a few ns
XMA da INP tail VDD sg13_lv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ area for a few mV of offset, divided by the preamplifier gain
XMB db INN tail VDD sg13_lv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ area for a few mV of offset, divided by the preamplifier gain
XPA OUTP OUTN da VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ regenerative pair
XPB OUTN OUTP db VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ regenerative pair
XNA OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ regenerative pair
XNB OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ regenerative pair
XRA OUTP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset
XRB OUTN CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset
XRC da CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset
XRD db CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ reset
Cwoutp OUTP VSS 2f  $ estimated wire load
Cwoutn OUTN VSS 2f  $ estimated wire load
.ends det_strongarm

* NOR gate with a low threshold on A, high only once A is well below the cut-off of a switch
* at VG
.subckt det_lownor A B Y VDD VSS
XPA mid A VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, pulls the threshold near the NMOS VT
XPB Y B mid VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, pulls the threshold near the NMOS VT
XNA Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ strong
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ opens XY as soon as DET_CMP falls
.ends det_lownor

* NOR gate with a weak pull-down, falling in about 0.6 ns. The switches on its output open
* slowly, so their channel charge divides more by capacitance than by edge speed.
.subckt det_slownor A B Y VDD VSS
XPA mid A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ same as nor2
XPB Y B mid VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ same as nor2
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, for the slow fall
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, for the slow fall
.ends det_slownor

.subckt detector OUT VMID VG P1 P1E DET_SEL DET_AZ DET_CMP DET VBP VBPC VBNC VBN VDD VSS

* sampling capacitors
XCA topa bota cap_cmim w=18.2u l=18.2u  $ 0.5 pF, kT/C of 91 uV per sample at 27 C
XCB topb botb cap_cmim w=18.2u l=18.2u  $ 0.5 pF, kT/C of 91 uV per sample at 27 C

* Bottom plates switch between OUT and VMID through PMOS devices whose n-well sits at VMID. The
* bottom plate stays within a few tens of mV of VMID, so VSS on the gate turns them on without a boost.
XSO OUT smpb com VMID sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 33 kOhm at ss_cold, in series with XSA or XSB
XSA com olda bota VMID sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ same as XSO
XSB com oldb botb VMID sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ same as XSO
XMA bota DET_AZ VMID VMID sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 66 kOhm at ss_cold, settles within the compare cycle
XMAO bota oldb VMID VMID sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ same as XMA
XMB botb DET_AZ VMID VMID sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ same as XMA
XMBO botb olda VMID VMID sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ same as XMA

* Place the older capacitor on INN and the newer on the shared node TOPN. XNA and XNB are wider
* than the other switches, so the charge they draw on closing cancels most of what XPA or XPB
* leaves on a capacitor as it becomes the older one.
XNA inn olda topa VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 ad=0.078p as=0.078p pd=1.14u ps=1.14u  $ half again the minimum width
XNB inn oldb topb VSS sg13_lv_nmos w=0.23u l=0.13u ng=1 ad=0.078p as=0.078p pd=1.14u ps=1.14u  $ half again the minimum width
XPA topn oldb topa VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, for the least charge injection
XPB topn olda topb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, for the least charge injection

* hold the newer top plate at VG until P1E falls
XT topn azs VG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ settles the top plate in a few ns

* connect TOPN to INP in the compare cycle once the equaliser is off
XY inp newer topn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, for the least charge injection
XEQ inp eq inn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, for the least charge injection

* amplify and store the first-stage output offset
XS1 inp inn o1p o1n VBP VDD VSS det_stage
XCL1 o1p o1n cap_cmim w=14.1u l=14.1u  $ 0.3 pF across the outputs limits the noise bandwidth to about 1 MHz
XC1P i2p o1p cap_cmim w=20u l=20u  $ 0.6 pF, large against the Miller input of the second stage
XC1N i2n o1n cap_cmim w=20u l=20u  $ 0.6 pF, large against the Miller input of the second stage
XZ2P i2p azs VG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, for the least charge injection
XZ2N i2n azs VG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, for the least charge injection

* amplify again and store the second-stage output offset
XS2 i2p i2n o2p o2n VBP VDD VSS det_stage
XC2P lp o2p cap_cmim w=10u l=10u  $ 0.15 pF, large against the latch input
XC2N ln o2n cap_cmim w=10u l=10u  $ 0.15 pF, large against the latch input
XZLP lp azs VG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, for the least charge injection
XZLN ln azs VG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, for the least charge injection

* decide, then hold DET until the next compare
XL lp ln la lb ckb VDD VSS det_strongarm
XSRA lb qb DET VDD VSS nor2
XSRB la DET qb VDD VSS nor2

* Select the older capacitor without overlap. The weak SEL inverter delays the turn-on side of
* the swap, so XY is open before TOPN reaches the other capacitor.
XSIP selb DET_SEL VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, for the delay
XSIN selb DET_SEL VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, for the delay
XOA selb oldb olda VDD VSS det_slownor
XOB DET_SEL olda oldb VDD VSS det_slownor

* strobes of the auto-zero and compare cycles
XGZ DET_AZ P1E azsb VDD VSS nand2
XGZ2 azsb azs VDD VSS inv
XGS DET_AZ P1 smpb VDD VSS nand2
XGL DET_CMP P1 ckb VDD VSS nand2

* Start the equaliser ramp about 0.2 us after DET_CMP changes, so that XY closes only once VMID
* and VG have recovered from the charge that the whole circuit puts on them at the clock edge,
* which depends on the tone phase. XEP and XEN take the slow RC node directly; both conduct for a
* few ns on the way, which the 0.5 uA sources limit.
XRCD DET_CMP cmpdly VSS rppd w=0.5u l=577u  $ 300 kOhm
XCCD cmpdly VSS cap_cmim w=25.6u l=25.6u  $ 1 pF, 0.2 us to half the supply

* Ramp the equaliser gate at about 25 mV/ns both ways. The slow fall returns its channel charge
* in proportion to the capacitance on either side, and the slow rise closes it only after XY
* has opened. A slower fall would leave INP floating for longer, where the input gate leaks.
XEP eq cmpdly eqsrc VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch of the limited rise
XEPI eqsrc VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.5 uA, a twentieth of the PMOS bias unit
XEN eq cmpdly eqsnk VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch of the limited fall
XENI eqsnk VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 0.5 uA, a twentieth of the NMOS bias unit
XCEQ eq VSS cap_cmim w=3.6u l=3.6u  $ 20 fF sets the ramp with the limited current
XGC DET_CMP cmpb VDD VSS inv
XGN eq cmpb newer VDD VSS det_lownor

* add estimated wire loads
Cwtopa topa VSS 5f
Cwtopb topb VSS 5f
Cwbota bota VSS 5f
Cwbotb botb VSS 5f
Cwtopn topn VSS 3f
Cwinp inp VSS 3f
Cwinn inn VSS 3f
Cwi2p i2p VSS 2f
Cwi2n i2n VSS 2f
Cwlp lp VSS 2f
Cwln ln VSS 2f
Cwcmpd cmpdly VSS 5f
.ends detector
