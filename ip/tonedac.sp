* Tone charge DAC

* 29 units of 15.9 fF, a step group or its twin
.subckt dacgroup29 TOP BOT
XU0 TOP BOT cap_cmim w=3.2u l=3.2u
XU1 TOP BOT cap_cmim w=3.2u l=3.2u
XU2 TOP BOT cap_cmim w=3.2u l=3.2u
XU3 TOP BOT cap_cmim w=3.2u l=3.2u
XU4 TOP BOT cap_cmim w=3.2u l=3.2u
XU5 TOP BOT cap_cmim w=3.2u l=3.2u
XU6 TOP BOT cap_cmim w=3.2u l=3.2u
XU7 TOP BOT cap_cmim w=3.2u l=3.2u
XU8 TOP BOT cap_cmim w=3.2u l=3.2u
XU9 TOP BOT cap_cmim w=3.2u l=3.2u
XU10 TOP BOT cap_cmim w=3.2u l=3.2u
XU11 TOP BOT cap_cmim w=3.2u l=3.2u
XU12 TOP BOT cap_cmim w=3.2u l=3.2u
XU13 TOP BOT cap_cmim w=3.2u l=3.2u
XU14 TOP BOT cap_cmim w=3.2u l=3.2u
XU15 TOP BOT cap_cmim w=3.2u l=3.2u
XU16 TOP BOT cap_cmim w=3.2u l=3.2u
XU17 TOP BOT cap_cmim w=3.2u l=3.2u
XU18 TOP BOT cap_cmim w=3.2u l=3.2u
XU19 TOP BOT cap_cmim w=3.2u l=3.2u
XU20 TOP BOT cap_cmim w=3.2u l=3.2u
XU21 TOP BOT cap_cmim w=3.2u l=3.2u
XU22 TOP BOT cap_cmim w=3.2u l=3.2u
XU23 TOP BOT cap_cmim w=3.2u l=3.2u
XU24 TOP BOT cap_cmim w=3.2u l=3.2u
XU25 TOP BOT cap_cmim w=3.2u l=3.2u
XU26 TOP BOT cap_cmim w=3.2u l=3.2u
XU27 TOP BOT cap_cmim w=3.2u l=3.2u
XU28 TOP BOT cap_cmim w=3.2u l=3.2u
.ends dacgroup29

* 12 more units, switched in at full scale
.subckt dacgroup12 TOP BOT
XU0 TOP BOT cap_cmim w=3.2u l=3.2u
XU1 TOP BOT cap_cmim w=3.2u l=3.2u
XU2 TOP BOT cap_cmim w=3.2u l=3.2u
XU3 TOP BOT cap_cmim w=3.2u l=3.2u
XU4 TOP BOT cap_cmim w=3.2u l=3.2u
XU5 TOP BOT cap_cmim w=3.2u l=3.2u
XU6 TOP BOT cap_cmim w=3.2u l=3.2u
XU7 TOP BOT cap_cmim w=3.2u l=3.2u
XU8 TOP BOT cap_cmim w=3.2u l=3.2u
XU9 TOP BOT cap_cmim w=3.2u l=3.2u
XU10 TOP BOT cap_cmim w=3.2u l=3.2u
XU11 TOP BOT cap_cmim w=3.2u l=3.2u
.ends dacgroup12

* top plate of one group: VG in p2, then in p1 toward the shared summing or dump node as the sample selects it
.subckt dactop TOP M D P2E SELA SELB DUMPA DUMPB VG VSS
XTG TOP P2E VG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ resets the top plate to VG, opens first
XSA TOP SELA SM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ series pair makes the AND of two select lines
XSB SM SELB M VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matched to XSA
XDA TOP DUMPA D VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ parallel pair makes the OR of the other two
XDB TOP DUMPB D VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ matched to XDA
.ends dactop

.subckt tonedac SUM VMID VG P1 P1E P2 P2E GP1 GP2 SIGN SIGNB FULL FULLB ZERO ZEROB VDD VSS

* Every group steps in every cycle, the P groups from VMID to VG in p1 and the N groups from VG to VMID.
* The sign only chooses which top plates reach the summing node, so each reference gives the same charge
* in each phase whatever the tone sample.
XP29 TP29 BP dacgroup29
XP12 TP12 BP dacgroup12
XN29 TN29 BN dacgroup29
XN12 TN12 BN dacgroup12

* bottom plates, the VMID side on the shared boosted gate lines
XBPM BP GP2 VMID VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=10.72u  $ 41 units in well under a phase
XBPG BP P1 VG VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=10.72u  $ matched to XBPM
XBNG BN P2 VG VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=10.72u  $ matched to XBPM
XBNM BN GP1 VMID VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=5.52u ps=10.72u  $ matched to XBPM


* top plates: the 29-unit groups unless zero, the 12-unit groups at full scale
XTP29 TP29 M D P2E SIGN ZEROB SIGNB ZERO VG VSS dactop
XTN29 TN29 M D P2E SIGNB ZEROB SIGN ZERO VG VSS dactop
XTP12 TP12 M D P2E SIGN FULL SIGNB FULLB VG VSS dactop
XTN12 TN12 M D P2E SIGNB FULL SIGN FULLB VG VSS dactop

* The select lines move in p2, while M is held at VG, so their switching charge never reaches the summing node.
XMS M P1E SUM VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ joins the selected plates to the summing node, opens with P1E
XMG M P2E VG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds M at VG in p2
XDS D P1E VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ dumps the other plates to VSS in p1

* estimated wire loads
CWTP29 TP29 VSS 8f
CWTP12 TP12 VSS 4f
CWTN29 TN29 VSS 8f
CWTN12 TN12 VSS 4f
CWBP BP VSS 20f
CWBN BN VSS 20f
CWM M VSS 10f
.ends tonedac
