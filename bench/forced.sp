Forced trim code, live probe record
.param vdd=1.2
.param ts=1464.84375n
.param fs={1/ts}
.param tramp=20n
.param tclk={ts/2}
.param trel={2*ts}
.param tstop={trel+83*ts}
.param force=1 ti4=1 ti3=0 ti2=0 ti1=0 ti0=1
.include hookup.inc
.include probes.inc

.tran 10n {tstop} uic
.save v(clk) v(in_src) v(out) v(rst_n) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
run
set wr_singlescale
set wr_vecnames
wrdata forced.dat v(clk) v(in_src) v(out) v(rst_n) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
