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
.include probes.inc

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
