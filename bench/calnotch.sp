Calibrated notch from reset release, then the probe record
.param vdd=1.2
.param ts=1464.84375n
.param fs={1/ts}
.param tramp=20n
.param tclk={ts/2}
.param trel={2*ts}
.param tstop={trel+262*ts}
.param force=0 ti4=0 ti3=0 ti2=0 ti1=0 ti0=0
.include hookup.inc

* blocker at bin 24 (256 kHz), probes at bins 23 and 25, wanted tone at bin 6, 0.2 V peak in all
VT24 in_src n1 SIN(0 0.05 {24*fs/64})
VT23 n1 n2 SIN(0 0.05 {23*fs/64})
VT25 n2 n3 SIN(0 0.05 {25*fs/64})
VT6 n3 n4 SIN(0 0.05 {6*fs/64})
VINDC n4 0 PWL(0 0 {tramp} {vdd/2})

* Cap the time step at 5 ns. A Newton failure ends the run with the kit's compiled models, and at ss_cold
* the deck stopped at the first compare of the search with a 10 ns cap.
.tran 5n {tstop} uic
.save v(clk) v(in_src) v(out) v(rst_n) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vmid) v(vg)
+ v(det) v(det_cmp) v(det_sel)

.control
run
set wr_singlescale
set wr_vecnames
wrdata calnotch.dat v(clk) v(in_src) v(out) v(rst_n) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vmid) v(vg) v(det) v(det_cmp) v(det_sel)
.endc
.end
