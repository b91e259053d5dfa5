* blocker at bin 24 (256 kHz), probes at bins 23 and 25, wanted tone at bin 6, 0.2 V peak in all
VT24 in_src n1 SIN(0 0.05 {24*fs/64})
VT23 n1 n2 SIN(0 0.05 {23*fs/64})
VT25 n2 n3 SIN(0 0.05 {25*fs/64})
VT6 n3 n4 SIN(0 0.05 {6*fs/64})
VINDC n4 0 PWL(0 0 {tramp} {vdd/2})
