* All-pass core stage
.subckt apcore X X2 YD Y VG P1 P1E P2 T0B T1B T2B T3B T4B VBP VBPC VBNC VBN VDD VSS
XOTA VG SUM Y VBP VBPC VBNC VBN VDD VSS ota_fc
XARR SUM CA CB TP0 TP1 TP2 TP3 TP4 VSS ratio_array

* p1: Ca on x[n], Cb on x[n-2], OTA in unity-gain reset
XSCAX X CA P1 VDD VSS bootsw
XSCBX X2 CB P1 VDD VSS bootsw
* reset opens on the early phase, before the bottom plates move
XMRST SUM P1E Y VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* p2: Ca on y[n-2], Cb in feedback
XSCAY YD CA P2 VDD VSS bootsw
XSCBY Y CB P2 VDD VSS bootsw

* trim bits: top plates on the summing node (on) or VG (off); 1u switches keep their junctions small against 6 fF units
XINV0 T0B T0 VDD VSS inv
XINV1 T1B T1 VDD VSS inv
XINV2 T2B T2 VDD VSS inv
XINV3 T3B T3 VDD VSS inv
XINV4 T4B T4 VDD VSS inv
XMON0 TP0 T0 SUM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMOF0 TP0 T0B VG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMON1 TP1 T1 SUM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMOF1 TP1 T1B VG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMON2 TP2 T2 SUM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMOF2 TP2 T2B VG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMON3 TP3 T3 SUM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMOF3 TP3 T3B VG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMON4 TP4 T4 SUM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMOF4 TP4 T4B VG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* estimated wire loads
CWY Y VSS 20f
CWSUM SUM VSS 10f
.ends apcore
