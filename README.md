# Self-calibrating 3fs/8 notch on IHP SG13G2

This IP is a switched-capacitor notch for the low-IF path of a sub-GHz receiver. It removes a blocker at 256 kHz,
which is 3fs/8 of the 682.667 kHz sample clock, and trims its own notch at start-up. The filter is structurally
all-pass, H(z) = 1/2 (A(z^2) + z^-1) with A(z) = (a + z^-1)/(1 + a z^-1), so a single capacitor ratio
a = Ca/Cb = sqrt(2) - 1 sets the zero. A 5-bit trim on Ca (0.31% of a per step) corrects what routing parasitics and
finite OTA gain do to that ratio. At reset release the input is muted, an on-chip charge DAC plays a 3fs/8 tone into
the input hold, a residual detector compares output samples four cycles apart, and a binary search in `notch_cal`
sets the trim, MSB first, in 192 clock cycles.

Every analog block is hand-written SPICE on the kit's sg13_lv MOSFETs, cap_cmim and rppd, for 1.08 to 1.32 V and
-40 to 85 C. The calibration logic is synthesisable SystemVerilog.

## Block diagram

```
            MUTE                    TRIM[4:0]
             |                         |
 IN --[mute]-+-> xs (3 rotating caps) -+-> x2 (1 cap) --+
                  ^ tone DAC           |                |
                  |                    v                v
                  |              all-pass core  <--  yd (3 rotating caps)
                  |              (Ca/Cb array)  -->   |
                  |                    |             |
                  |                    +--> summer <-+-- x[n-1]
                  |                           |
   notch_cal <----+---- DET <-- detector <----+--> OUT
   (Icarus)    DAC_*, DET_SEL, DET_AZ, DET_CMP
```

`clkgen` makes the two non-overlapping phases, their early versions and the mod-3 rotation in static CMOS; `midboost`
lifts the gates of the tone DAC's switches at VMID, one booster for each phase; `bias` mirrors the 10 uA reference
into every OTA and the detector. The summer is a flip-around stage: Cs1 and Cs2 sample y[n] and x[n-1] in p2 and are
flipped together onto OUT in p1, so no capacitor of the output path is held against VMID. YD carries a fixed 1.48 pF
to VSS, because Ca joins it only in p2, and in p1 the yd hold OTA would otherwise drive little more than its own
feedback network, with too little phase margin.

## Results

Figures come from the schematic; no block is drawn yet. Each names the run that made it. `signoff/pending` is the one
list of what is unmet or not built, with figures and reasons, and CI prints it. Only a `signoff run` that ends in
SIGNOFF PASS is signed off.

| Row (specification) | Limit | Figure | Run | Status |
|---|---|---|---|---|
| stability | >= 60 deg | 72.9, 72.6 and 71.3 deg at tt, ss_cold and ff_hot (the worst OTA loop: x2 in p2 at tt and ff_hot, yd in p1 at ss_cold) | `signoff sim signoff/notch.toml stability --corner CORNER` on 7c85365 | met |
| supply_current | <= 600 uA | 226.2 uA at tt | `signoff sim signoff/notch.toml supply --corner tt` on 7c85365 | met |
| startup | <= 20 cycles | 16, 14 and 13 cycles at tt, ss_cold and ff_hot | `signoff sim signoff/notch.toml startup --corner CORNER` on 7c85365 | met |
| settling | <= 400 ns | 935.8 ns at -40 C and 991.6 ns at 85 C (yd, counted from the start of p1) | `signoff sim signoff/notch.toml settling --corner ss_cold` on 7c85365's netlist | missed |
| thd | <= -46 dBc | -88.1, -83.1 and -61.6 dBc at tt, ss_cold and ff_hot (32-sample record) | `signoff sim signoff/notch.toml thd --corner CORNER` on 7c85365 | met |
| function_tt, attenuation, notch, cal_cycles | 35 dB, +-0.5%, 200 cycles | at tt code 17, notch +0.079% (256.20 kHz), 66.9 dB, effective imbalance 0.045%, CAL_DONE after 192 cycles, no tied vote window; before the YD load, code 17 at ss_cold and ff_hot with +0.095% and +0.096%, 65.9 and 65.0 dB (no mismatch) | calnotch, whole circuit on transistors, hand runs outside CI (`bench/run.sh calnotch tt` on 7c85365; ss_cold and ff_hot on the netlist before the YD load) | open in CI: a run costs more than CI can give ten of them |
| logic_reset | 0 bits | 0 | `make logic-reset` (Icarus) | met |

The live notch at forced trim codes (`make forced-sweep`, `bench/forced.sp` at tt, hand runs on the netlist before the
YD load) is +0.301%, +0.077% and -0.141% at codes 16, 17 and 18, with 56.5, 67.4 and 62.6 dB and an effective summer
imbalance of 0.030 to 0.047%. The crossing therefore lies at code 17.35, and a search whose decisions are right ends at
code 17.

The clock generator gives non-overlap gaps of 7.6 and 8.6 ns at tt, 9.0 and 10.2 ns at ss_cold and 6.7 and 7.6 ns at
ff_hot, at least 1.9 times twice the slowest switch turn-off, with early phases 4.0 to 6.4 ns ahead and every node
within 50 mV of the rails (`bench/run.sh clkgen CORNER`). The detector makes every decision right in
`bench/run.sh detector CORNER`, with a gain of 172, 224 and 130 ahead of the latch. Its offset has a part chopped by
the alternating vote of +128, +13 and +16 uV and a part locked to DET_SEL and the tone of +25, -52 and +46 uV at tt,
ss_cold and ff_hot (no mismatch). The bootstrapped switch has at most 1.34 kOhm over 0.3 to 0.8 V at ss_cold
(`bench/run.sh bootsw ss_cold`). These are block benches outside the locked rows.

## Simulation cost

Every MOSFET of the kit is a compiled Verilog-A model that ngspice evaluates at every Newton iteration, moving or
not, at about 4.9 us each. The cost of a clock cycle is therefore the MOSFET count times the iterations of that
cycle. One Newton failure ends a run, because the compiled models restart a failed time point from the diverged
iterate, so the decks cap their time step (see `doc/failures.md`).

| Block | MOSFETs, first circuit | MOSFETs, previous | MOSFETs now |
|---|---|---|---|
| clkgen | 252 | 99 | 170 |
| xs and yd holds (shrot3, each) | 112 | 88 | 88 |
| x2 (sh1) | 47 | 39 | 39 |
| all-pass core (apcore) | 97 | 81 | 81 |
| summer | 107 | 53 | 61 |
| tone DAC | 90 | 27 | 27 |
| detector | 217 | 81 | 81 |
| input latches, buffers, mute switches | 106 | 86 | 86 |
| VMID boosters | 0 | 20 | 20 |
| bias | 10 | 10 | 10 |
| notch_core in all | 1150 | 680 | 759 |

The first 12 cycles of calnotch (stop time 10 cycles after reset release), diagnostic decks, one run each, with other
runs on the machine, so CPU seconds can be off by 15 to 30%:

| Deck | Corner | Accepted points a cycle | Newton iterations a cycle | CPU-s a cycle |
|---|---|---|---|---|
| previous clock generator, truncation tolerance 1, 10 ns cap | tt | 1067 | 4500 | 20.8 |
| previous clock generator, truncation tolerance 7, 10 ns cap | tt, ss_cold | stops at 0.838 and 2.220 us | | |
| static clock generator, truncation tolerance 7, 10 ns cap | tt | 581 | 2690 | 14.0 |
| the same | ss_cold | 629 | 2936 | 14.9 |
| ideal phase sources, truncation tolerance 7, 10 ns cap | tt | 511 | 2062 | 6.5 |
| the same | ss_cold | 561 | 2344 | 7.6 |
| static clock generator, reltol 1e-3 | tt, ss_cold | stops | | |
| ideal phase sources, reltol 1e-3, 10 ns cap | tt | 316 | 1204 | 3.6 |

Whole runs on the netlist before the YD load (which adds no MOSFET), hand runs outside CI with up to eight runs on the
machine:

| Run | Corner | CPU-min | CPU-s a cycle | Result |
|---|---|---|---|---|
| calnotch, 264 cycles, 10 ns cap | tt | 61.8 | 14.0 | code 17, +0.088%, 66.1 dB |
| calnotch with the committed deck, 264 cycles, 5 ns cap | tt, ss_cold, ff_hot | 71.0, 77.0, 68.8 | 16.1, 17.5, 15.6 | code 17, +0.081%, +0.095%, +0.096% |

The same calnotch deck on 7c85365, with the YD load, took 99.3 CPU-min at tt (22.6 CPU-s a cycle) for code 17,
+0.079% and 66.9 dB. A CI run shared the machine for about a third of it, so its cost was not compared with the run
above on a quiet machine.
| thd, 58 cycles | tt, ss_cold, ff_hot | 14.2, 14.5, 12.4 | 14.6, 15.0, 12.8 | -86.6, -83.2, -60.1 dBc |
| startup, 36 cycles | tt, ss_cold, ff_hot | 9.6, 10.7, 9.2 | 16.1, 17.9, 15.3 | 16, 14, 13 cycles |
| supply, 36.5 cycles | tt | 10.2 | 16.7 | 226.2 uA |
| forced-code record, 85 cycles | tt, ss_cold | 18.9, 20.5 | 13.3, 14.5 | |

The benches run at reltol 1e-4 and the truncation tolerance of 7, which `doc/failures.md` compares against 1 at
ss_cold. reltol 1e-3 stops with every clock generator tried and also with ideal phases at ss_cold, so it is not used.
calnotch therefore stays above its budget of 30 CPU-minutes, and ten such runs do not fit in CI's 120 minutes on
8 cores, so CI runs calnotch for 4 minutes only and lists its rows as open. `bench/run.sh` prints the CPU of each run
and per clock cycle, and `.ci/run` prints the CPU sum of the sign-off and of the whole CI and its wall time. On a clean
clone of dd25ac4 it took 1541 s of wall time and 131.1 CPU-minutes on 8 cores, with every calnotch point cut at its
time-out.

## Running it

You need the tools of this machine kind: ngspice 45 with OSDI and d_cosim (Icarus), Icarus Verilog, Python 3 with
NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `signoff run` that
ends in SIGNOFF PASS is signed off. `make notch` installs Matplotlib for its plot on first use.

Run the tests (unit tests of the measurement scripts, and the logic build):

```
make test
```

Run the main job, the calibrated notch at the typical corner, with a plot of its measured response in
`build/response_tt.png`. It prints its progress in clock cycles and takes about 70 minutes of CPU:

```
make notch
```

Run any bench by hand at one corner with `bench/run.sh BENCH CORNER`, for example `bench/run.sh clkgen ss_cold`.

Run the whole sign-off, as CI does:

```
bash .ci/run
```

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one block a file: `ota_fc`, `bias`, `bootsw`, `midboost`, `clkgen`, `gates`, `inlatch`, `ratio_array`, `apcore`, `shrot3`, `sh1`, `summer`, `tonedac`, `detector`, `notch_core` |
| `rtl/` | `notch_cal.sv`, the calibration sequencer, and its reset test |
| `bench/` | ngspice benches, their shared whole-circuit hookup `hookup.inc`, and their measurement scripts |
| `tests/` | tests of the measurement scripts |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | design review table and design failure notes |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | input | 10 uA into the pin |
| VMID, VG | input | mid-rail output level (VDD/2) and 0.3 V virtual-ground level, each decoupled by 20 pF on chip; drive them through at most 6 kOhm (R C of 120 ns) |
| CLK | input | 682.667 kHz, 0 to VDD; p1 while low, p2 while high |
| RST_N | input | asynchronous reset, low active; calibration starts at release |
| IN | input | analog input near VMID, 400 mVpp at most, through up to 2 kOhm |
| OUT | output | filter output, valid at the end of p1, for a 1 pF load; a lighter load leaves the summer's phase margin below 60 deg |
| FORCE, TRIM_IN[4:0] | input | FORCE high holds the calibration and applies TRIM_IN with the input live; its fall restarts the calibration |
| TRIM[4:0], CAL_DONE | output | trim code in use; CAL_DONE is high once OUT is valid, 192 cycles after reset release or 16 cycles after FORCE rises |
