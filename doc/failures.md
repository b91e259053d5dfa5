# Design failures

Each entry is a failure met while the circuit was built, with its cause and fix.

## Detector window one cycle late

A calnotch run with ideal stand-ins for the OTA, the switches, the clock generator and the detector (outside CI, at
the typical corner) ended at trim code 0 with the notch 4.34% high. The detector window opened at the clock edge
after out[k] had been sampled, so the strobes fell on output phases 2 and 6, where the ratio term is not at its peak
and the summer term is not zero. The decisions then all carried the same sign. The cause was the latency from x[k]
to the window that samples out[k], taken as one cycle where it is zero (out[k] is taken at the end of the p1 that
follows the edge k). The constant `X_TO_WINDOW` of notch_cal is now 0, and the record pairing of the notch
measurement was moved by the same cycle. The rerun with the same stand-ins ended at code 17 with the notch 0.11% high
and 63.4 dB of attenuation after 192 cycles.

## Operating point of the whole circuit

The operating point of the whole circuit did not converge (gmin and source stepping both failed), because the boost
capacitors and the held capacitor plates leave nodes with no DC path. The whole-circuit benches now start from every
node at 0 V (`uic`) with the supplies, references and bias current ramped on over 1 us, which is also how the part
powers up.

## Simulation time of the whole circuit

The first whole-circuit runs at the typical corner took about 19 s of CPU for each clock cycle (88 minutes for the
calnotch record) against the 6 minutes that the CPU budget allows. Three causes were found. The XSPICE bridges of
the logic cut the truncation tolerance of ngspice to 1, which tripled the time points; `xtrtol=7` restores the
default. The first bootstrapped switch had 15 MOSFETs, now 10. The logic inputs had a buffer and a static latch each;
a single clocked-inverter latch now serves as the input buffer. The tolerance `reltol=1e-3` stopped with "Timestep too
small" on the VMID node during the supply ramp, so the benches keep `reltol=1e-4`.

## Timestep too small on VMID

Whole-circuit runs stopped with "Timestep too small" and "trouble with node vmid", at instants that moved with the
tolerances and the bench's stop time: during a slow supply ramp, at the first clock edges, and at 5.1 us and 13.2 us
of the calnotch run at tt. Three causes were separated by runs of a few cycles. A supply ramp of 1 us or 5 us left the
logic model's output bridges at the full supply while VDD was still low, which forward-biases the input latches; the
supplies now step on in 20 ns. A 50 Ohm source for VMID and VG made the failure more frequent; the benches now give
the decoupled reference buffers 1 Ohm. The 10-MOSFET bootstrapped switch, whose control node floats above about
VDD - VT, failed on VMID where the 15-MOSFET version with its cascoded discharge and follower ran through; the
15-MOSFET switch is back in `ip/bootsw.sp`. Its stress figures at ff_hot reach 1.36 V, 40 mV over the limit, which
stays open. `reltol=1e-3` and `3e-4` still stop on VMID within a few cycles, so the benches keep `reltol=1e-4`.

## Truncation tolerance with the logic bridges

With `xtrtol=7` the start-up bench at ss_cold stops on VMID at 6.6 us. The same deck with the logic replaced by fixed
levels, and the same deck with the truncation tolerance left at the value of 1 that ngspice sets for XSPICE bridges,
both ran through the first eight cycles. With the tolerance of 1 the whole start-up run takes about 45 minutes of CPU
for each corner, which the CI time does not hold next to the other benches, so every whole-circuit bench keeps
`xtrtol=7` and the start-up row stays open at ss_cold.

## Settling of x2 and yd

The settling bench at ss_cold gives 927.5 ns (-40 C) and 937.1 ns (85 C), both set by yd, and 608.5 ns for x2 at
85 C, against the 400 ns row. The yd figure counts from the start of p1: yd settles within p1, and the kick when Ca
joins it at the start of p2 takes about 250 ns to recover. x2 overshoots when it drives Cb (5 pF) at 85 C and decays
with a time constant near 70 ns. Both stay open in the pending list.

## Timestep too small: root cause

The "Timestep too small, trouble with node vmid" stops had one cause in the circuit and one misleading report.

The node that ngspice names is the first node of its equation order that has not converged, not the node that
failed. VMID, fed from its source through 1 Ohm, was the first node of the deck without a voltage source of its
own. The same short deck with the core instance moved ahead of the sources stopped at 8.7 ns and named IBIAS, the
first free node of that order.

The reduced deck was the whole core with the logic replaced by fixed levels and the trim at code 17, eight clock
cycles at tt. At reltol 1e-3 it stopped at 5.14 us, 13.8 ns after a CLK rise, after 74 CPU-seconds. Node voltages
saved over its last 40 ns showed the first-stage nodes of two delay cells of the clock generator at -0.90 V and
-0.89 V. The delay cells were inverters with 7 and 14 um channels. Their
gate-to-drain capacitance coupled each 50 ps input edge into a node that only those weak devices held, so the
node jumped past the rails and forward-biased the drain junctions. One such cell alone, driven by a strong
inverter, went from -0.95 V to +2.17 V. The jump and the slow recovery through the forward-biased junctions fell
7 to 16 ns after each clock edge, where every stop was seen. The same short deck with the clock generator replaced
by ideal phase sources (a diagnostic deck, not product) ran through eight cycles at reltol 1e-3.

The clock generator was redrawn without long-channel delay cells. Its delays are rppd and cap_cmim RC sections
squared by ordinary inverters, and its bench prints the extreme voltage of every node, which stays within the rails
by 0.1 V. The gated stack nodes of the tone DAC, which reached -0.3 V, are gone with its new top-plate selection.

## Cost of the whole-circuit simulation

The kit's MOSFETs are compiled Verilog-A models, and ngspice evaluates every one of them at every Newton iteration
whether its terminals move or not. A deck of ten switching inverters took 4.3 s of load time; the same deck with
500 static inverters added took 242 s for the same 48,704 iterations, 4.9 us for each device and iteration. The
cost of a clock cycle is therefore the number of MOSFETs times the Newton iterations of that cycle, and a block that
idles, such as the detector outside its windows, costs as much as one that switches.

## Stops that remain after the clock generator fix

The rebuilt circuit still stops with "Timestep too small" at clock edges, named "vmid" or "cause unrecorded". The
start-up deck stops at 5.147 us, the fourth CLK rise, at ss_cold and at ff_hot, every time it is run and with the
truncation tolerance at 1 or 7. The reduced deck (whole core, logic at fixed levels, eight cycles at ss_cold, a
diagnostic deck) showed the following, one run each, and every change of the circuit moves the stop:

| Variant of the reduced deck | Result |
|---|---|
| as built, truncation tolerance 7 | stops at 2.97 us (P1 rise of cycle 2) |
| ideal phase sources in place of the clock generator | runs through |
| ideal switches in place of every bootstrapped switch | runs through |
| old bootstrapped switch, or old-style VMID booster | stops at 2.97 us or 5.147 us |
| no detector, or no tone DAC | stops at 4.44 us or 2.97 us |
| rppd replaced by plain resistors | stops at 4.43 us |
| phase drivers three times stronger, or 300 fF on each phase line | stops at 3.69 us or 87 ns |
| VMID and VG through 1 Ohm | stops at 5.147 us |
| truncation tolerance 1 | runs through |
| KLU solver | stops at 10.29 us |
| rshunt 1e12, gmin 1e-15, maximum step 5 ns or 10 ns | stops |
| previous clock generator with the rest of the new circuit, tolerance 1 (start-up deck) | runs through eight cycles at ss_cold and ff_hot |
| previous clock generator with RC delays in place of its delay cells, tolerance 1 (start-up deck) | stops at 6.61 us at tt |

In the three of these stops whose last 40 ns were saved and read, no node left the rails by more than 0.2 V, so
the delay-cell kick is not their cause. The runs that pass are kept with the truncation tolerance at 1, the XSPICE default, at about twice the
CPU time. The remaining cause is not found and stays listed as `timestep_stops`.

A bootstrapped switch that is on from power-up never precharges its boost capacitor. In the start-up deck the input
switch was on from the first instant, and at 5.1 us its capacitor held 33 mV and its gate 0.81 V at ss_cold, so the
xs input followed IN only weakly and OUT was still moving after 36 cycles. The xs capacitors take XIN only in p2, so
the input and mute switches are now enabled in p2 alone and recharge in every p1. The start-up deck at ss_cold then
settles in 13 cycles.

## Timestep too small: why one Newton failure ends the run

The kit's MOSFETs run as compiled models (OSDI). When a time point fails to converge, ngspice halves its step by
eight and tries again, and the built-in device models start the retry from voltages predicted out of their own
state history. The compiled models read the previous solution vector instead, and after a failed attempt that
vector holds the last, diverged iterate. Every retry then starts from the same diverged point, so the step shrinks
to about 1e-19 s, each attempt using its 100 iterations (400 with itl4=400), and the run ends. This agrees with all
that was seen: a stop never recovers, the named node is the first in the equation order, and any change of the
circuit or the tolerances moves the stop. It is read from the ngspice source and the run logs; no minimal deck was
built to show it alone.

So one Newton failure anywhere is enough, and the failures came on long steps. The start-up deck at ss_cold had
stepped 50 ns at a time through the quiet half period and failed on the first step after the CLK breakpoint at
5.147 us. With the step capped at 20 ns, 10 ns or 5 ns the same deck ran past that instant, with half the Newton
iterations (20,514 at 20 ns against 39,512 up to the stop). The benches now cap the step at 5 ns (start-up,
settling, supply) or 10 ns (calnotch, thd). The 5 ns cap cost 9% in ten cycles of calnotch at tt, and the whole
calnotch run with the 10 ns cap took less CPU than before. With the cap, runs that had stopped finish (hand runs of
the bench decks outside CI):

| Run (truncation tolerance 1) | Before | With the step cap |
|---|---|---|
| start-up, ss_cold | stop at 5.147 us | 36 cycles, 13 cycles to settle (with the p2 input switch) |
| start-up, ff_hot | stop at 5.147 us | 36 cycles, 15 cycles to settle |
| settling, ss_cold, -40 C | stop at 31.5 us | to the end, yd 938.5 ns |
| calnotch, tt, input switch on from unmute | to the end (98 CPU-min) | to the end, 86.5 CPU-min, code 18, -0.320%, 48.3 dB |
| calnotch, ss_cold, input switch on from unmute | stop at 317.9 us (first review) | to the end, 94.9 CPU-min, code 18, -0.342%, 47.3 dB |

The cap does not make every deck safe. At the truncation tolerance of 7 the 10-cycle calnotch deck with a 10 ns cap
still stops at 0.748 us, 15 ns after the first CLK rise, where the new phase rises and its switches boost. With
ideal phase sources in place of the clock generator, or ideal switches in place of the bootstrapped switches, the
same deck runs through (diagnostic decks), so the clock generator's edges and the switches' turn-on are where a
step is still too long for Newton. Those two blocks stay the open part of `timestep_stops`.

## Simulation cost: three attempts at the calnotch budget

The budget is 12 CPU-minutes for calnotch, about 2.7 CPU-seconds a clock cycle.

1. Clock generator. Rebuilt from 252 to 121 MOSFETs with three switching instants per clock edge. Its own 8-cycle
   bench went from 25.9 to 7.9 CPU-s at tt, and the accepted points in the 50 ns after each edge from about 214
   to about 160. In the whole circuit (12 cycles of calnotch at tt, truncation tolerance 7) the cost stayed at
   14.4 CPU-s a cycle with the old switches.
2. Device count. Bootstrapped switch 15 to 11 MOSFETs, one VMID booster per phase in place of three bootstrapped
   switches, tone DAC 90 to 27, input latches 6 to 4. The core went from 1150 to 814 MOSFETs: 12.3 CPU-s a cycle
   at tt (147 CPU-s for 12 cycles, 508 accepted points and 2690 Newton iterations a cycle), against 25 before.
   With the truncation tolerance at 1, which the runs need (above), the cost is 22 to 29 CPU-s a cycle (the core
   with logic at fixed levels, 8 cycles, ss_cold and tt).
3. Numerical settings and the detector. Trapezoidal integration saved 14% of the iterations and stopped at
   1.50 us; truncation tolerance 20, reltol 3e-4 and 1e-3 all stopped within the first cycle; itl4 and extra
   clock breakpoints changed nothing. A leaner detector (141 MOSFETs in place of 201) gave a wrong decision in
   bench/detector.sp at tt (decision 5 of 6, latch input +22 mV where -40 mV was due); its cause was not found
   in the time left, and the change was withdrawn.

calnotch stays at about 100 to 125 CPU-minutes, listed as `calnotch_cpu`; one whole run at tt outside CI took 98
CPU-minutes (5899 s) and calibrated to code 18 with the notch 0.32% low and 48.3 dB of attenuation. Every MOSFET costs at each iteration, so the next
step is fewer devices in the detector and the rotating holds, and a clock generator that is both lean and robust.

## Simulation cost: a fourth attempt, and the floor of the simulator

The detector went from 201 to 81 MOSFETs. Its bottom plates switch between OUT and VMID through single PMOS devices
in an n-well at VMID, since OUT stays within a few tens of mV of VMID at the strobes, and the newer capacitor reaches
the preamplifier through one shared top-plate switch. The equaliser gate ramps at about 25 mV/ns from a limited
current, which replaces the delay chains of the old selection logic. `bench/detector.sp` gives no wrong decision at
tt, ss_cold and ff_hot, with offsets of +59, +1 and -78 uV (-30, -7 and -175 uV before). With OUT held steady the
offset is +89 uV at tt, close to the 0.1 mV budget; mismatch and noise were not run for it.

The clock generator went from 121 to 99 MOSFETs. P2 is a NOR of the two squarer outputs, and each rotating output is
driven through a pass device from its phase. Outside its phase an output is pulled low in the gap and then held by
its capacitance for up to half a period, which the window check of `bench/clkgen.sp` passes at every corner.

A bootstrapped switch with its hold device gated from the boost capacitor's top plate (10 MOSFETs) let the 12-cycle
calnotch deck run through at the truncation tolerance of 7 at tt, but it draws 2.9 uA in every switch that is off and
took 3.7% more Newton iterations, so it was not taken.

Figures from 12 cycles of the calnotch deck (its stop time cut to 10 cycles after reset release; diagnostic decks,
one run each, with other runs on the machine, which moves CPU seconds by up to 15%):

| Deck | Accepted points a cycle | Newton iterations | CPU-s a cycle |
|---|---|---|---|
| as committed before, truncation tolerance 1 | 1100 | 56,692 | 23.0 |
| new detector and clock generator, truncation tolerance 1 | 1067 | 54,014 | 20.8 |
| the same, truncation tolerance 7 | | | runs through at tt and ff_hot, stops at 2.22 us at ss_cold |
| ideal phases and ideal switches (448 MOSFETs), truncation tolerance 7 | 550 | 25,495 | 5.4 |
| the same, truncation tolerance 1 | | | 8.9 |
| the same, reltol 1e-3, truncation tolerance 7 | | | 2.9 (2.2 with a 50 ns step cap) |
| ideal phases, everything else as committed before, reltol 1e-3, truncation tolerance 7 | | | 4.2 (3.8 with a 50 ns step cap) |

The new blocks cut the MOSFETs by 17% but not the iterations, so the cost falls by about a fifth. Whole calnotch
runs with them (hand runs of the bench deck, truncation tolerance 1, three at a time on the machine) finish at
every corner and calibrate to code 18 in 192 cycles: 80.7 CPU-min at tt (notch -0.322%, 48.3 dB), 89.0 at ss_cold
(-0.344%, 47.4 dB) and 74.0 at ff_hot (-0.273%, 49.3 dB). At tt this is 7% less than the 86.5 CPU-min of the
previous netlist, whose notch figure was -0.320%. The floor row
shows why the budget is not reached this way: with every switch and phase ideal, the OTAs, detector, tone DAC and
input latches alone need 5.4 CPU-s a cycle at reltol 1e-4, twice the 2.7 that 12 CPU-minutes allow. About 310 of the
550 points of a cycle fall in the 20 ns after the two CLK edges, in clusters at the early phase, the late phase and
the new phase. Only a looser reltol brings the floor under the budget, and with the transistor clock generator every
deck at reltol 1e-3 stops (tt 15 ns into the power-up, ss_cold at 1.48 us, ff_hot at 2.21 us), while with ideal
phases it runs through. At ss_cold the remaining stop at the truncation tolerance of 7 also goes with ideal phases
(with the previous detector),
and neither itl4 = 100 nor a 5 ns step cap moves it. The clock generator's edges, which carry no breakpoint, are
therefore where the remaining stops and most of the cost sit.

A project path with capitals breaks the logic silently. ngspice reads the deck in lower case, so the d_cosim path
misses, the logic is left out with only a warning, and the circuit runs with its logic inputs floating. Three whole
calnotch runs were lost to it. `bench/run.sh` now refuses such a path.

## Clock generator that the simulator meets badly

The clock generator of 99 MOSFETs left nodes that no gate held: its frame nodes were precharged and then floated
for a whole p2 on 24 fF, its rotating outputs were held low behind pass devices by their own capacitance for up to
half a period, and its next-state latch held 6 fF behind transmission gates. Its delays were RC ramps squared by
inverters, so its edges came at instants that no breakpoint announced. At the truncation tolerance of 7 the 12-cycle
calnotch deck (stop time 10 cycles after reset release, reltol 1e-4, 10 ns step cap) stopped at 0.838 us at tt and
at 2.220 us at ss_cold.

The clock generator is now static CMOS of 170 MOSFETs. A CLK buffer and six long-channel inverters, each on its own
cap_cmim, form a delay line of about 2.5 ns a stage that moves by about 15% over the corners, and the phases are
NAND products of its taps, so every edge is a fixed number of stages after a CLK edge. The rotation is a static
master-slave one-hot register whose slaves open in a gap window made from P1, P2 and CLK themselves, so the frame
moves only after every phase that it gates has fallen. Each rotating output is its phase through a transmission gate
while its frame is hot and is pulled low by an NMOS otherwise. With two frames hot after power-up, the XS_F pass gates
join the P1 and P2 lines for at most two cycles, until the register has cleared. `bench/clkgen.sp` gives gaps of
7.6 to 10.2 ns, at least 1.9 times twice the slowest switch turn-off (the VMID booster, 2.37 ns at ss_cold), no
rotation error, recovery from no frame or two frames within two cycles, and every node within 50 mV of the rails at
the three corners.

Cost on the 12-cycle calnotch deck at the truncation tolerance of 7 (diagnostic decks, one run each, with a machine
load of 4.5 to 7, so CPU seconds can be off by 15 to 30%). Each entry is accepted points, Newton iterations and CPU
seconds a clock cycle, or the stop:

| Deck | tt | ss_cold |
|---|---|---|
| previous clock generator, reltol 1e-4, 10 ns cap | stop at 0.838 us | stop at 2.220 us |
| static clock generator, reltol 1e-4, 10 ns cap | 581, 2690, 14.0 | 629, 2936, 14.9 |
| the same without the cap | 487, 2511, 12.7 | 539, 2762, 13.7 |
| the same, reltol 1e-3, with or without the cap | stop at 6.4 ns | stop at 0.750 or 2.939 us |
| with the bench-only breakpoint source, reltol 1e-4, 10 ns cap | 638, 2808, 14.4 | 680, 3014, 16.0 |
| with the breakpoint source, reltol 1e-3, with or without the cap | stop at 14.649 or 8.790 us | stop at 2.931 or 0.056 us |
| ideal phase sources, reltol 1e-4, 10 ns cap | 511, 2062, 6.5 | 561, 2344, 7.6 |
| ideal phase sources, reltol 1e-3, 10 ns cap | 316, 1204, 3.6 | 320, 1222, 4.5 |
| ideal phase sources, reltol 1e-3, no cap | 208, 996, 4.1 | stop at 0.354 us |

The breakpoint source was a PWL with corners every 2.5 ns over the 25 ns after each CLK edge, into its own 1 kOhm.
It added about 5% to the iterations and did not keep reltol 1e-3 from stopping, so the benches do not use it. A
variant with NOR and OAI22 gating (186 MOSFETs) ran three of four decks at reltol 1e-3 with the breakpoint source
(7.2 to 9.6 CPU-s a cycle), but its stack nodes rose 120 to 190 mV above VDD, which put 1.44 V across a device at
ff_hot, so it was not taken. Even ideal phase sources stop at reltol 1e-3 without the step cap at ss_cold, in the
power-up, so the stops at reltol 1e-3 are not the clock generator's alone. Every change of the circuit moves them,
as the retry of the compiled models leads one to expect.

So the static clock generator makes the whole-circuit decks run at the truncation tolerance of 7 at reltol 1e-4,
which the previous one did not, at 12.7 to 16 CPU-s a cycle against 20.8 at the tolerance of 1. The block adds about
25 to 40% of Newton iterations over ideal phases, plus its 170 devices. reltol 1e-3 stays unused, so the comparison
of the two tolerances was not needed, and calnotch stays above its budget (see the pending list).

## Live input moved VG into the summer

With the input live, the calibrated notch reached only 47 to 49 dB, an effective summer imbalance of 0.69 to 0.85%,
while the tone path during calibration showed about 0.05%. It also sat about half a trim step from the notch that
the calibration sees. The two readings of every xs capacitor agree to within 0.0064% of the tone when referred to
the xs summing node, so the holds were not the cause. The xs capacitor that samples IN tracks it through the whole of
p2 with its top plate on VG, so it draws C dIN/dt from VG through the reference impedance. At the end of p2 VG had
moved by 0.791 mV at -140 degrees to x, where 2.5 kOhm, 1 pF and a 0.2 V tone at 256 kHz predict 0.80 mV. While
muted, the sampling capacitor sits on VMID and draws nothing, which is why only the live input was affected. The holds,
x2 and the core sample against VG and cancel the shift, but the summer reset its 2 pF feedback capacitor between its
summing node (which follows VG) and VMID, and so kept the shift as an output error on the imbalance axis. Adding the
measured VG shift back to OUT of the unchanged run took the imbalance at code 17 from -0.757% to +0.032%.

The summer is now a flip-around stage. Cs1 and Cs2 take y[n] and x[n-1] in p2 with the OTA in unity-gain reset, and in
p1 both bottom plates switch onto OUT, which gives OUT = (y[n] + x[n-1]) / 2 at the same level. No capacitor of the
summer is held against VMID. Forced-code decks at tt (code 17, a live 256 kHz tone of 0.2 V through 2 kOhm, cycles 14
to 37, diagnostic decks) gave an imbalance of -0.757% and 48.4 dB before, and +0.026% and 67.2 dB after; at ss_cold
after the change, +0.007% and 68.1 dB. At code 16 the live and the tone path now place the notch within 0.02 to 0.05
step of each other, where they were 0.45 step apart (the same decks with the calibration running, cycles 32 to 47).
The summer's phase margins in `bench/stability.sp` are 75.2 to 80.5 degrees over the corners.

## Detector offset locked to the tone

In a tt calnotch run the code-18 vote window tied: the six compares saw newer minus older at OUT of +0.29 and -0.28 mV
in turn, DET stayed low for either DET_SEL, and the tie kept the bit. The offset in place was therefore between 0.29
and 0.57 mV, against +59 uV on the bench (the earlier review gave the in-place figure with the opposite sign
convention; both are newer minus older at which DET flips, and have the same sign). The detector closed its compare
connection (XY, newer capacitor to INP) 58 ns after the CLK rise, while VMID and VG were still recovering from the
charge that the rest of the circuit puts on them at the clock edge (2.5 kOhm and 20 pF, 50 ns). That charge depends on
the tone phase, whose period equals that of DET_SEL, so the error was locked, not chopped. In place VMID was -7.3 or
-3.5 mV and VG +0.3 or +3.7 mV at the compare, in alternate vote frames, against 0.02 mV on the bench. The preamplifier
gain was 248 in place and on the bench, but INP - INN was 1.04 times newer minus older in place against 0.70 to 0.75
on the bench. With DET_SEL inverted at the detector the excess stayed (0.586 against 0.601 mV), so it follows the tone
and not the capacitor. The earlier bench could not see it, because its references were quiet and its input moved only
in step with DET_SEL.

The equaliser ramp now starts from DET_CMP delayed by 300 kOhm of rppd and 1 pF of cap_cmim, so XY closes about
0.3 us into the compare cycle, when VMID and VG are within 0.1 mV of their levels. In the same in-place deck INP - INN
is then 0.74 times newer minus older, the bench's ratio, and every decision of the window is right.
`bench/detector.sp` now settles over four decisions and then drives +-0.2 mV in step with DET_SEL, +-0.2 mV against
it (+, +, -, -) and +-1 mV both ways, from an output stage like the summer's, with VMID and VG through 2.5 kOhm and
20 pF and the rest of the circuit's charge added at each p2 start:

| Detector | tt chopped, locked, gain | ss_cold | ff_hot | wrong decisions |
|---|---|---|---|---|
| before | -44, -113 uV, 184 | -153, -192 uV, 242 | -173, -129 uV, 137 | 0, 2, 2 |
| after | +128, +25 uV, 172 | +13, -52 uV, 224 | +16, +46 uV, 130 | 0, 0, 0 |

The locked part now meets its 0.1 mV budget at every corner on the bench. The chopped part at tt, +128 uV on the bench
and about +0.24 mV in place (an estimate from the mean latch input over the gain), still misses the 0.1 mV budget. Its
cause is not found; one contributor is the older capacitor drifting by about 86 uV over its wait on INN, about 7 pA,
which is probably gate leakage of the input pair. It leaves a dead zone of about half a trim step. Mismatch and noise
were not run.

## Truncation tolerance of 7 against 1

The whole-circuit decks now run at the truncation tolerance of 7 in place of the 1 that the XSPICE bridges set, so
the two were compared at ss_cold, where a trim step is smallest (hand runs on this netlist, one each). The first
`.option xtrtol` of a deck wins over later ones, so the runs at 1 set it with `set xtrtol=1` in the control block,
which `bench/run.sh` now does for an `option.xtrtol` override; an earlier pair of runs with a second `.option` line had
both run at 7 and gave identical figures.

| Figure (ss_cold) | tolerance 7 | tolerance 1 | difference | limit |
|---|---|---|---|---|
| notch at forced code 17 (`bench/forced.sp`) | +0.0866% | +0.0888% | 0.0022% | 0.02% |
| attenuation at code 17 | 66.94 dB | 66.75 dB | 0.19 dB | |
| settling of x, x2, y, yd, OUT at -40 C (`bench/settling.sp`) | 165.0, 498.2, 295.3, 926.6, 187.4 ns | 164.8, 498.1, 295.1, 926.7, 186.3 ns | at most 1.1 ns | 10 ns |
| detector latch input at the 20 compares of the first two vote windows and the start before them, referred to the input by the gain of 224 (`bench/search_head.sp`, 5 ns cap) | | | at most 30 uV | 50 uV |
| CPU a cycle of the forced record, of the search record | 14.5 s, 16.5 s | 24.9 s, 28.3 s | | |

`bench/detector.sp` has no XSPICE bridge, so it always runs at the truncation tolerance of 7, and it decides every
compare of +-0.2 mV and +-1 mV right at the three corners. reltol 1e-3 was not compared, because no deck runs through
at it.

## Where the search ends

The live notch at forced trim codes, from `make forced-sweep` at tt (hand runs on this netlist, `bench/forced.sp`,
one run each), places the crossing at code 17.35:

| Code | Notch | Attenuation | Effective imbalance |
|---|---|---|---|
| 16 | +0.301% | 56.5 dB | 0.030% |
| 17 | +0.077% | 67.4 dB | 0.039% |
| 18 | -0.141% | 62.6 dB | 0.047% |

A whole calnotch run at tt on the same netlist (hand run with a 10 ns step cap, 61.8 CPU-min with up to eight runs on
the machine) raised CAL_DONE after 192 cycles and ended at code 17, 0.35 step below the crossing, with the notch at
+0.088% and 66.1 dB, an effective imbalance of 0.049%. Every one of its five vote windows was unanimous, with no tie.
Before the summer and the detector were changed the same search ended at code 18 (-0.32%, 48.3 dB), 1.36 steps from
the crossing. The deck as committed, with its 5 ns step cap, ended at code 17 at every corner (hand runs, no mismatch):

| Corner | Notch | Attenuation | Effective imbalance | CPU-min |
|---|---|---|---|---|
| tt | +0.081% | 66.4 dB | 0.051% | 71.0 |
| ss_cold | +0.095% | 65.9 dB | 0.037% | 77.0 |
| ff_hot | +0.096% | 65.0 dB | 0.061% | 68.8 |

Every vote window of the three runs was unanimous, with no tie.

## yd hold without a load in p1

The yd hold flips the capacitor that holds y[n-2] from the start of p1, but Ca joins YD only in p2. In p1 the OTA
therefore drove its own feedback network (the 1 pF hold capacitor in series with the summing node), about 50 fF of
wiring and three off switches, and its unity-gain frequency rose to 91 to 112 MHz, among the folding and mirror poles.
The stability bench had only the p2 configuration, with Ca on the output, so the row read 71.3 deg or more while the
p1 loop had 15.9, 9.4 and 22.0 deg at tt, ss_cold and ff_hot (configuration 8 of `bench/stability.sp`, signoff sim,
schematic). An earlier diagnostic run of the whole core held in p1, with the loop broken at the OTA output, read
1.7 to 2.2 deg below the bench's method; it was not rerun after the change.

YD now carries a cap_cmim of 1.48 pF to VSS in both phases. A sweep of an ideal capacitor on the two yd configurations
(a diagnostic deck made from the bench, with 50 fF of wiring on both) gave:

| YD load | p1 at tt, ss_cold, ff_hot | p2 at tt, ss_cold, ff_hot |
|---|---|---|
| none | 16.0, 9.5, 22.1 deg | 83.6, 86.7, 81.4 deg |
| 0.25 pF | 42.2, 34.3, 46.5 deg | 83.6, 86.1, 81.7 deg |
| 0.5 pF | 56.5, 50.5, 59.0 deg | 83.6, 85.7, 82.0 deg |
| 1 pF | 68.5, 65.0, 69.7 deg | 83.9, 85.4, 82.8 deg |
| 1.5 pF | 73.9, 71.4, 74.6 deg | 84.3, 85.3, 83.5 deg |

1 pF would leave 5 deg over the row at ss_cold against the 2 deg by which the loop in place read lower, so 1.5 pF
was taken. With the cap_cmim the bench gives 73.8, 72.6 and 73.3 deg in p1 and 84.3, 85.4 and 83.3 deg in p2, so the
row reads 72.9, 72.6 and 71.3 deg, set by x2 in p2 at tt and ff_hot and by yd in p1 at ss_cold. The load costs yd 9 and 13 ns of settling at
ss_cold (935.8 ns at -40 C and 991.6 ns at 85 C, counted from the start of p1, against 926.6 and 978.9 ns before),
and yd's largest overshoot after the p1 flip in the same records fell from 16% and 19% of the step to 8% and 2%.
Start-up (16, 14 and 13 cycles) and supply (226.2 uA) did not move; thd moved from -87.5, -83.2 and -60.1 dBc to
-88.1, -83.1 and -61.6 dBc (signoff sim runs, schematic).

A whole calnotch run at tt with the load (`bench/run.sh calnotch tt` on 7c85365, no mismatch) ended at code 17 with the
notch +0.079%, 66.9 dB and an effective imbalance of 0.045%, CAL_DONE after 192 cycles and every vote window unanimous,
against code 17, +0.081% and 66.4 dB before the load.
