Supply current with the clock running, trim forced
.param vdd=1.2
.param ts=1464.84375n
.param fs={1/ts}
.param tramp=20n
.param tclk={ts/2}
.param trel={ts}
.param tstop={36.5*ts}
.param force=1 ti4=1 ti3=0 ti2=0 ti1=0 ti0=1
.include hookup.inc

* 0.2 V peak at 64 kHz
VT6 in_src 0 SIN({vdd/2} 0.2 {6*fs/64})

* Cap the time step at 5 ns. A Newton failure ends the run with the kit's compiled models, and the
* failures came on long steps that ran into a clock edge.
.tran 5n {tstop} uic
.save v(clk) i(VDD)

* Measure inside the control block. A .meas line beside a control-block run makes batch ngspice run the
* transient a second time, and the logic co-simulation cannot start twice.
* The window is cycles 20 to 36, written out because a control block cannot read .param values.
.control
run
meas tran idd_avg avg i(VDD) from=29.296875u to=52.734375u
let idd_ua = -1e6 * idd_avg
print idd_ua
.endc
.end
