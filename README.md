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

`clkgen` makes the two non-overlapping phases, their early versions and the mod-3 rotation; `midboost` lifts the gates
of the switches at VMID, one booster for each phase; `bias` mirrors the
10 uA reference into every OTA and the detector.

## Results

Figures come from the schematic; no block is drawn yet. Each names the run that made it, all on this repository as
committed. `signoff/pending` is the one list of what is unmet or not built, with figures and reasons, and CI prints
it. Only a `signoff run` that ends in SIGNOFF PASS is signed off.

| Row (specification) | Limit | Figure | Run | Status |
|---|---|---|---|---|
| stability | >= 60 deg | 72.9 deg (tt), 74.7 deg (ss_cold), 71.3 deg (ff_hot) | `signoff run` in CI on 817b93b | met |
| supply_current | <= 600 uA | 226.2 uA at tt | `signoff run` in CI on 817b93b | met |
| startup | <= 20 cycles | 13 to 15 cycles over tt, ss_cold and ff_hot | `signoff run` in CI on 817b93b | met |
| settling | <= 400 ns | 948.0 ns at -40 C and 990.4 ns at 85 C (yd) | `signoff run` in CI on 817b93b | missed |
| function_tt, attenuation, notch, cal_cycles | 35 dB, +-0.5%, 200 cycles | none in CI; hand runs of the calnotch deck outside CI on 817b93b gave CAL_DONE after 192 cycles and code 18 at every corner, with the notch -0.322% (255.17 kHz) and 48.3 dB at tt, -0.344% and 47.4 dB at ss_cold, -0.273% and 49.3 dB at ff_hot (no mismatch) | calnotch, whole circuit on transistors | open: 74 to 89 CPU-min a run |
| thd | <= -46 dBc | none | thd, 88 cycles | open: about 25 to 30 CPU-min a run, estimated from the CPU a cycle of the whole calnotch runs |
| logic_reset | 0 bits | 0 | `make logic-reset` (Icarus) | met |

The clock generator gives non-overlap gaps of 10.0 to 11.1 ns at tt, 14.0 to 15.0 ns at ss_cold and 7.9 to 8.8 ns
at ff_hot, with early phases 4.5 to 4.9, 6.6 to 7.1 and 3.4 to 3.9 ns ahead (`bench/run.sh clkgen CORNER`). The
detector makes every decision right in `bench/run.sh detector CORNER`, with a gain of 223, 338 and 207 ahead of the
latch and an offset of +59, +1 and -78 uV at tt, ss_cold and ff_hot (no mismatch). The bootstrapped switch
has at most 1.34 kOhm over 0.3 to 0.8 V at ss_cold (`bench/run.sh bootsw ss_cold`). These are block benches outside
the locked rows.

## Simulation cost

Every MOSFET of the kit is a compiled Verilog-A model that ngspice evaluates at every Newton iteration, moving or
not, at about 4.9 us each. The cost of a clock cycle is therefore the MOSFET count times the iterations of that
cycle.

| Block | MOSFETs before | MOSFETs now |
|---|---|---|
| clkgen | 252 | 99 |
| xs and yd holds (shrot3, each) | 112 | 88 |
| x2 (sh1) | 47 | 39 |
| all-pass core (apcore) | 97 | 81 |
| summer | 107 | 53 |
| tone DAC | 90 | 27 |
| detector | 217 | 81 |
| input latches, buffers, mute switches | 106 | 86 |
| VMID boosters | 0 | 20 |
| bias | 10 | 10 |
| notch_core in all | 1150 | 680 |

| Run | Corner | Accepted points a cycle | CPU-s a cycle |
|---|---|---|---|
| before: core with logic at fixed levels, 8 cycles, truncation tolerance 7 | tt | 586 | 25.0 |
| before: the same | ss_cold | 632 | 25.7 |
| now: calnotch, first 12 cycles, truncation tolerance 7 | tt | 508 | 12.3 |
| now: core with logic at fixed levels, 8 cycles, truncation tolerance 1 | tt | 936 | 28.7 |
| now: the same | ss_cold | 1143 | 22.3 |
| now, with the 81-MOSFET detector and 99-MOSFET clock generator: calnotch, first 12 cycles, truncation tolerance 1, other runs on the machine | tt | 1067 | 20.8 |

The benches keep the truncation tolerance at 1, the XSPICE default, and cap the time step at 5 or 10 ns, because
with the kit's compiled models a single Newton failure ends a run (see `doc/failures.md`). calnotch then needs 74 to
89 CPU-minutes against its budget of 12, so CI runs it for 4 minutes only and lists its rows as open. `bench/run.sh` prints the CPU of each run and per clock cycle, and `.ci/run` prints
the CPU sum of the sign-off and of the whole CI.

## Running it

You need the tools of this machine kind: ngspice 45 with OSDI and d_cosim (Icarus), Icarus Verilog, Python 3 with
NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a `signoff run` that
ends in SIGNOFF PASS is signed off. `make notch` installs Matplotlib for its plot on first use.

Run the tests (unit tests of the measurement scripts, and the logic build):

```
make test
```

Run the main job, the calibrated notch at the typical corner, with a plot of its measured response in
`build/response_tt.png`. It prints its progress in clock cycles and takes about 80 minutes of CPU:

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
| OUT | output | filter output, valid at the end of p1 |
| FORCE, TRIM_IN[4:0] | input | FORCE high holds the calibration and applies TRIM_IN with the input live; its fall restarts the calibration |
| TRIM[4:0], CAL_DONE | output | trim code in use; CAL_DONE is high once OUT is valid, 192 cycles after reset release or 16 cycles after FORCE rises |
