Start-up from a cold supply ramp, trim forced
.param vdd=1.2
.param ts=1464.84375n
* The logic model's output bridges hold fixed levels, so a slow ramp would drive the core's inputs
* above its supply. The supply therefore steps on in 20 ns.
.param tramp=20n
.param tclk={tramp+ts/2}
.param trel={tramp}
.param tstop={tramp+36*ts}
.param force=1 ti4=1 ti3=0 ti2=0 ti1=0 ti0=1
.include hookup.inc

* input held at mid-supply
VIN in_src 0 PWL(0 0 {tramp} {vdd/2})

* Cap the time step at 5 ns. A Newton failure ends the run with the kit's compiled models, and the
* failures came on long steps that ran into a clock edge.
.tran 5n {tstop} uic
.save v(vdd) v(clk) v(out)

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(clk) v(out)
.endc
.end
