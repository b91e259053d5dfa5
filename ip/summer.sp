* Output summer
.subckt summer Y X OUT VMID VG P1 P2 P2E GP1 GP2 VBP VBPC VBNC VBN VDD VSS
XOTA VG SUM OUT VBP VBPC VBNC VBN VDD VSS ota_fc

* Cs1 = Cs2 = 1 pF into Cf = 2 pF sets the two weights of one half
XCS1 SUM B1 cap_cmim w=25.6u l=25.6u
XCS2 SUM B2 cap_cmim w=25.6u l=25.6u
XCFA SUM BF cap_cmim w=25.6u l=25.6u
XCFB SUM BF cap_cmim w=25.6u l=25.6u

* p2: sample y[n] and x[n-1], Cf reset to VMID, OTA in unity-gain reset
XMRST SUM P2E OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XS1Y Y B1 P2 VDD VSS bootsw
XS2X X B2 P2 VDD VSS bootsw
XSFM BF GP2 VMID VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ on the shared VMID booster, settles 2 pF within a phase

* p1: charges move into Cf
XS1M B1 GP1 VMID VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ on the shared VMID booster
XS2M B2 GP1 VMID VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ matched to XS1M
XSFO OUT BF P1 VDD VSS bootsw

* estimated wire loads
CWOUT OUT VSS 30f
CWSUM SUM VSS 10f
.ends summer
