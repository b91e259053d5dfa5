* Shared gate booster for switches at VMID

.subckt midboost VMID G ON VDD VSS

* enable inverter
* The slow falling edge of onb keeps the bottom plate grounded while the line charges at turn-on.
XINP onb ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ fast rise, grounds bottom before ctrl rises at turn-off
XINN onb ON VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, with XCON gives a fall of about 1.5 ns
XCON onb VSS cap_cmim w=3u l=3u  $ 13.5 fF, sets the fall and swamps the Miller kick of XINN

* boost capacitor, precharged to VDD while off
* Its ratio to the line load sets k: 0.77 with one switch and 0.67 with six at ff_hot, 0.73 with six at ss_cold.
XCB top bottom cap_cmim w=11u l=11u  $ 182 fF, keeps k at or below 0.8 for the lightest load
XPRE top G VDD top sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ recharges top within the off phase, long for low leakage in a static hold
XBOT bottom onb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds bottom while the line draws its charge

* boost path, bottom goes to VMID
XIN VMID G bottom VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ VMID is fixed, so the boost may rise fast
XTOP G ctrl top top sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ charges up to 60 fF of line within about 1 ns
XDIS G ctrl bottom VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ empties the line within 2.5 ns at ss_cold, long for low leakage

* control of the top switch, one VDD below top while on
XCTP ctrl ON VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ must overcome XFOL at turn-off
XKICK ctrl ON bottom VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pulls ctrl down ahead of onb at turn-on
XFOL ctrl G bottom VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak hold, XKICK alone is marginal at ss_cold

* estimated wire loads
Cwtop top VSS 2f
Cwctrl ctrl VSS 1f
Cwbottom bottom VSS 2f
.ends midboost
