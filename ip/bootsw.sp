* Bootstrapped NMOS switch

.subckt bootsw A B ON VDD VSS

* enable inverter
* The slow falling edge of onb keeps the bottom plate grounded while the gate charges at turn-on.
XINP onb ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ fast rise, grounds bottom before ctrl rises at turn-off
XINN onb ON VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, with XCON gives a fall of about 1.5 ns
XCON onb VSS cap_cmim w=3u l=3u  $ 13.5 fF, sets the fall and swamps the Miller kick of XINN

* main switch
XSW A gate B VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ 1.34 kOhm at ss_cold and 0.8 V

* boost capacitor, precharged to VDD while off
XCB top bottom cap_cmim w=8u l=8u  $ 96 fF, about ten times the gate node
XPRE top gate VDD top sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ recharges top within the off phase and feeds the first part of the gate charge
XBOT bottom onb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ holds bottom while the gate draws its charge

* boost path
XIN A gate bottom VSS sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak, the boost follows A over a few ns so B keeps up
XTOP gate ctrl top top sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ charges the gate well before onb releases bottom

* gate discharge into the bottom plate
* Discharge into bottom rather than VSS, so no device sees more than the capacitor voltage.
XDIS gate ctrl bottom VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ empties the gate in about 1 ns

* control of the top switch, one VDD below top while on
XCTP ctrl ON VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ must overcome XFOL at turn-off
XKICK ctrl ON bottom VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pulls ctrl down ahead of onb at turn-on
XFOL ctrl gate bottom VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak hold, keeps ctrl at bottom when A is too high for XKICK

* estimated wire loads
Cwgate gate VSS 2f
Cwtop top VSS 2f
Cwctrl ctrl VSS 1f
Cwbottom bottom VSS 2f
.ends bootsw
