OTA output settling under full-scale steps
.param vdd=1.2
.param ts=1464.84375n
.param tramp=20n
.param tclk={ts/2}
.param trel={ts}
.param tstop={30.5*ts}
.param force=1 ti4=1 ti3=0 ti2=0 ti1=0 ti0=1
.include hookup.inc

* Square wave at fs/2, 400 mVpp. Its edges fall mid-p1, away from the end of p2 where the input is sampled.
VSQ in_src 0 PULSE({vdd/2-0.2} {vdd/2+0.2} {tramp+ts/4} 2n 2n {ts-2n} {2*ts})

* The first eight cycles are left out of the measurement, which covers the start from 0 V.
* Cap the time step at 5 ns. A Newton failure ends the run with the kit's compiled models, and the
* failures came on long steps that ran into a clock edge.
.tran 5n {tstop} uic
.save v(clk) v(xdut.x) v(xdut.x2) v(xdut.y) v(xdut.yd) v(out)

.control
run
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(clk) v(xdut.x) v(xdut.x2) v(xdut.y) v(xdut.yd) v(out)
.endc
.end
