# abovegig_distamp

abovegig_distamp is a distributed amplifier in SKY130 for the post-amplifier of a burst-mode optical receiver. Four cascode gain cells in nfet_01v8 tap a gate line and a drain line, each built from transmission-line sections loaded by the cell capacitance. The angular length phi and the loading ratio k of each section are chosen so that the phase per section stays close to linear in frequency (Hwang, "A Thin-Film Distributed Amplifier Using Transmission Lines and MOS Transistors", Chapter II). It is designed for at least 7 dB of gain flat to 3 GHz into 50 ohm. It is powered down between bursts and woken by its own sequencer from a 100 MHz clock.

```
          bench                                                            bench
 in --||--+--[g/2]--+--[g]--+--[g]--+--[g]--+--[g/2]--Rg*--+ vgb <-- bias_mirror <-- iref
  block   |         |       |       |       |             |             ^ bias_en
          |       cell1   cell2   cell3   cell4         Cvgb
          |         |       |       |       |
 vdd -Rd*-+--[d/2]--+--[d]--+--[d]--+--[d]--+--[d/2]------+-- out --||-- 50 ohm load
                                                          +-- choke -- vdd (bench)
 vcas <-- cascode_bias (cas_pre, cas_en)        clk, pd --> sequencer --> bias_en, cas_pre, cas_en, ready
 * Rg and Rd are trimmed together by trim[2:0]
```

## Results

Every figure below is from the SPICE netlists of the cells with estimated wire loads (schematic). No layout is drawn yet. The trim code is held at its nominal value 4 in every bench, which is why group delay and bandwidth miss at the outer corners. Rows that are not met, and parts of the specification that are not built, are listed in `signoff/pending`.

<!-- results begin -->
Written by `make results` from the last whole run of `signoff run signoff/distamp.toml` (verdict SIGNOFF OPEN). "On the schematic" means the cells' SPICE with estimated wire loads, not an extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 1 GHz | at least 7 | 10.144 | dB | ff_hot | 10.144 | 11.173 | met on the schematic |
| S21 at 1 GHz, stretch | at least 9 | 10.144 | dB | ff_hot | 10.144 | 11.173 | met on the schematic (stretch) |
| S21 at 1 GHz over mismatch, every sample | at least 7 | 10.685 | dB | tt sample 5 | 10.685 | 11.09 | met on the schematic |
| -3 dB bandwidth above 1 GHz | at least 3 | 1.299 | GHz | ss_hot | 1.299 | 1.299 | missed on the schematic |
| group-delay variation, 0.5 to 2.5 GHz | at most 25 | 49.205 | ps | ff_cold | 1.885 | 49.205 | missed on the schematic |
| largest S11, 0.1 to 3 GHz | at most -7 | -7.9163 | dB | ss_hot | -8.5089 | -7.9163 | met on the schematic |
| largest S22, 0.1 to 3 GHz | at most -7 | -16.198 | dB | ss_hot | -22.647 | -16.198 | met on the schematic |
| least Rollett K, 10 MHz to 10 GHz | at least 1 | 3.6322 |  | ff_cold | 3.6322 | 8.2177 | met on the schematic |
| largest \|delta\|, 10 MHz to 10 GHz | at most 1 | 0.59823 |  | ss_hot | 0.57495 | 0.59823 | met on the schematic |
| noise figure at 1 GHz, estimated from .noise | at most 7 | 5.5973 | dB | ff_hot | 4.2847 | 5.5973 | met on the schematic (stretch) |
| gain of a 1 GHz tone after wake-up, transient | at least 7 | 10.736 | dB | tt | 10.736 | 10.736 | met on the schematic |
| gain of a 1 GHz tone after wake-up, transient, every corner | at least 7 | 10.081 | dB | ff_hot | 10.081 | 11.11 | met on the schematic |
| power-down release to tone within 1 dB of final and ready asserted | at most 100 | 75.404 | ns | ss_cold | 75.166 | 75.404 | met on the schematic |
| power while amplifying | at most 60 | 36.01 | mW | tt | 36.01 | 36.01 | met on the schematic |
| power-down current, bench reference excluded | at most 5 | 0.23645 | uA | ff_hot | 0.23645 | 0.23645 | met on the schematic |
| group-delay variation saved against a lumped ladder | at least 1 | 4.7238 | ps | tt | 4.7238 | 4.7238 | met on the schematic |
| \|S21 of the model - S21 of the transistors\| at 1 GHz | at most 0.5 |  | dB |  |  |  | not measured |
| self-checking bench failures | at least 0, at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at least 0, at most 0 |  |  |  |  |  | not measured |
| detailed-route violations | at least 0, at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| highest drain-line voltage after power-down is entered | at most 1.95 | 1.9276 | V | ff_cold | 1.9195 | 1.9276 | met on the schematic |
| first wake-up after power-on, pd released 3 us after the supply | at most 100 | 84.75 | ns | ss_cold | 75.239 | 84.75 | met on the schematic |
<!-- results end -->

![S-parameters and group delay at tt](doc/plots/sparam_tt.png)

The plot above shows `distamp_analog` at tt with the bench's DC blocks and choke. The plot below compares the lines against a lumped constant-k ladder of the same actual cutoff, with the bench removed from both (`benches/lines.sp` at tt). Both plots are written by `make plots` from the last signoff run.

![Group delay of the two ladders at tt](doc/plots/lines_tt.png)

At ss_hot, with the terminations about 17 % high and the trim code still at 4, the gain below 1 GHz rises by about 3 dB above its value at 1.3 GHz, which is why the bandwidth row misses there (`doc/plots/sparam_ss_hot.png`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | RF input, 50 ohm, AC-coupled on the board |
| out | output | RF output, 50 ohm. The drain DC is fed through an external choke from vdd |
| clk | input | 100 MHz clock for the sequencer |
| pd | input | power-down, high to sleep. It must be high from power-on until vdd and the clock are stable, and for at least 3 us with iref flowing |
| ready | output | high once the amplifier has woken |
| trim0, trim1, trim2 | input | termination trim code, nominal 4 |
| iref | input | 100 uA reference current, pushed into the pin. It must stay on in power-down |
| vdd, vss | supply | 1.71 V to 1.89 V |

## Blocks

| Block | File |
|---|---|
| gain cell, cascode common source | `ip/gain_cell.spice` |
| bias mirror, replica cell and power-down switches | `ip/bias_mirror.spice` |
| core, four cells and the bias mirror | `ip/distamp_core.spice` |
| cascode bias with precharge and weak pull-down | `ip/cascode_bias.spice` |
| trimmed termination | `ip/termination.spice` |
| line section, eight-segment RLC ladder | `ip/line_section.spice` |
| analog amplifier | `ip/distamp_analog.spice` |
| whole IP with the sequencer | `ip/distamp.spice` |
| lumped comparison amplifier | `ip/distamp_lumped.spice` |
| sequencer | `rtl/distamp_seq.sv` |

The line design is derived in `doc/lines.rst` (`tclsh tools/lines.tcl` prints its table). `doc/design_review.rst` holds the findings of the plan's review and what covers each, and `doc/failures.rst` the design failures met so far.

## Use

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, Yosys, Tcl, Python 3 with pip, and `signoff`, the sign-off command of this design flow. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Build the sequencer netlist and simulate every bench at the typical corner, printing its figures:

```
make tt
```

Run the measurement tests and the whole sign-off over every corner and the mismatch samples, then print the open list:

```
make check
```

Every target that runs Python (tt, test, check, crossings and plots) first installs the packages of `requirements.txt` with pip into the `python3` on the path, once, and again whenever that file changes (`make packages`, stamp `build/packages.stamp`). pip runs with a throw-away HOME when HOME is unset or read-only.

CI runs `bash .ci/run`, which installs the same packages and then runs `make check`. On a clean clone with 8 cores it took 5 min 3 s, most of it in the two 3.2 us power-on runs.

`make results` writes the table above from the last sign-off run, and `make plots` the two plots. `make crossings-release` sweeps pd's release over one clock cycle at every corner (about 20 min a corner). CI never runs it, and its record is in `doc/crossings.rst`.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| sparam | `benches/sparam.sp` | s21_1g_db, bw3db_ghz, gdv_ps, s11_max_db, s22_max_db, k_min, delta_max |
| noise | `benches/noise.sp` | nf_1g_db |
| wake | `benches/wake.sp` | wake_ns, tone_gain_db, power_mw |
| pd | `benches/pd.sp` | pd_current_ua, drain_peak_v |
| lines | `benches/lines.sp` | gdv_line_ps, gdv_lumped_ps, gdv_saved_ps |
| power_on | `benches/power_on.sp` | wake_ns of the first wake-up after power-on |

Every bench drives the input from 50 ohm through a 159 pF DC block and loads the output with 50 ohm through a 159 pF DC block, with a 0.4 uH choke from vdd at the output (`benches/bench_ports.spice`). The S-parameter figures include these parts. Small-signal benches hold bias_en and cas_en high and cas_pre low, and refuse the run when the cells carry less than 10 mA.

The -3 dB bandwidth is measured from the highest S21 at or above 0.1 GHz, and is the lowest frequency above 0.1 GHz at which S21 has fallen 3 dB below it. This is stricter than a reference at 1 GHz, because the gain of this amplifier rises below 1 GHz. Group-delay variation is the largest minus the least group delay of S21 over 0.5 to 2.5 GHz. The return-loss rows start at 0.1 GHz, a decade above the corner of the bench's DC blocks. The measurements are in `meas/rfmeas.py`, with tests in `tests/`.
