* Input latch, open in p2
.subckt inlatch D QB P2 P2B VDD VSS
* The stored node holds through p1 on its own capacitance; under 1 us of leakage needs no keeper.
XTN D P2 S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ passes the low level
XTP D P2B S VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ passes the high level
XI S QB VDD VSS inv
CWS S VSS 2f
.ends inlatch
