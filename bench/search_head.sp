First two vote windows of the search, with the latch input of the detector
.param vdd=1.2
.param ts=1464.84375n
.param fs={1/ts}
.param tramp=20n
.param tclk={ts/2}
.param trel={2*ts}
.param tstop={trel+82*ts}
.param force=0 ti4=0 ti3=0 ti2=0 ti1=0 ti0=0
.include hookup.inc
.include probes.inc

* Cap the time step at 5 ns. A Newton failure ends the run with the kit's compiled models, and at ss_cold
* the deck stopped at the first compare of the search with a 10 ns cap.
.tran 5n {tstop} uic
.save v(clk) v(rst_n) v(cal_done) v(det) v(det_cmp) v(det_sel) v(xdut.xdet.lp) v(xdut.xdet.ln)

.control
run
set wr_singlescale
set wr_vecnames
wrdata search_head.dat v(clk) v(rst_n) v(cal_done) v(det) v(det_cmp) v(det_sel) v(xdut.xdet.lp) v(xdut.xdet.ln)
.endc
.end
