Harmonic distortion at 64 kHz, trim forced
.param vdd=1.2
.param ts=1464.84375n
.param fs={1/ts}
.param tramp=20n
.param tclk={ts/2}
.param trel={ts}
.param tstop={58.5*ts}
.param force=1 ti4=1 ti3=0 ti2=0 ti1=0 ti0=1
.include hookup.inc

* 400 mVpp at bin 3 of a 32-sample record (64 kHz)
VT6 in_src 0 SIN({vdd/2} 0.2 {6*fs/64})

* The record begins after 24 cycles, which covers the start from 0 V.
* Cap the time step at 10 ns. A Newton failure ends the run with the kit's compiled models, and the
* failures came on long steps that ran into a clock edge.
.tran 10n {tstop} uic
.save v(clk) v(out)

.control
run
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(clk) v(out)
.endc
.end
