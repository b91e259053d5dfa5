* Output summer
.subckt summer Y X OUT VG P1 P2 P2E VBP VBPC VBNC VBN VDD VSS
XOTA VG SUM OUT VBP VBPC VBNC VBN VDD VSS ota_fc

* Cs1 = Cs2 = 1 pF, flipped together onto OUT, give the two weights of one half
XCS1 SUM B1 cap_cmim w=25.6u l=25.6u
XCS2 SUM B2 cap_cmim w=25.6u l=25.6u

* p2: sample y[n] and x[n-1], OTA in unity-gain reset
XMRST SUM P2E OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XS1Y Y B1 P2 VDD VSS bootsw
XS2X X B2 P2 VDD VSS bootsw

* p1: both bottom plates onto the output
* Keep every capacitor of the summer between nodes that follow VG. The xs capacitor that tracks a live input draws
* C dIN/dt from VG, about 0.8 mV at the end of p2 through 2.5 kOhm, and a feedback capacitor reset against VMID
* turned that shift into an imbalance of 0.76%.
XF1 OUT B1 P1 VDD VSS bootsw
XF2 OUT B2 P1 VDD VSS bootsw

* estimated wire loads
CWOUT OUT VSS 30f
CWSUM SUM VSS 10f
.ends summer
