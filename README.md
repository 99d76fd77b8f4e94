# abovegig_distamp

abovegig_distamp is a distributed amplifier in SKY130 for the post-amplifier of a burst-mode optical receiver. Four cascode gain cells in nfet_01v8 tap a gate line and a drain line, each built from transmission-line sections loaded by the cell capacitance. The angular length phi and the loading ratio k of each section are chosen so that the phase per section stays close to linear in frequency (Hwang, "A Thin-Film Distributed Amplifier Using Transmission Lines and MOS Transistors", Chapter II). The amplifier gives at least 7 dB of gain flat to 3 GHz into 50 ohm. It is powered down between bursts and woken by its own sequencer from a 100 MHz clock.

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
<!-- results end -->

![S-parameters and group delay at tt](doc/plots/sparam_tt.png)

The plot above shows `distamp_analog` at tt with the bench's DC blocks and choke. The plot below compares the lines against a lumped constant-k ladder of the same actual cutoff, with the bench removed from both (`benches/lines.sp` at tt). Both plots are written by `make plots` from the last signoff run.

![Group delay of the two ladders at tt](doc/plots/lines_tt.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | RF input, 50 ohm, AC-coupled on the board |
| out | output | RF output, 50 ohm. The drain DC is fed through an external choke from vdd |
| clk | input | 100 MHz clock for the sequencer |
| pd | input | power-down, high to sleep. It must be high from power-on until vdd and the clock are stable |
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

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, Yosys, Tcl, Python 3 with scikit-rf, and `signoff`, the sign-off command of this design flow. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Build the sequencer netlist and simulate every bench at the typical corner, printing its figures:

```
make tt
```

Run the measurement tests and the whole sign-off over every corner and the mismatch samples, then print the open list:

```
make check
```

CI runs `bash .ci/run`, which installs the Python packages of `requirements.txt` and then runs `make check`. It took 1 min 10 s on 8 cores.

`make results` writes the table above from the last sign-off run, and `make plots` the two plots.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| sparam | `benches/sparam.sp` | s21_1g_db, bw3db_ghz, gdv_ps, s11_max_db, s22_max_db, k_min, delta_max |
| noise | `benches/noise.sp` | nf_1g_db |
| wake | `benches/wake.sp` | wake_ns, tone_gain_db, power_mw |
| pd | `benches/pd.sp` | pd_current_ua, drain_peak_v |
| lines | `benches/lines.sp` | gdv_line_ps, gdv_lumped_ps, gdv_saved_ps |

Every bench drives the input from 50 ohm through a 159 pF DC block and loads the output with 50 ohm through a 159 pF DC block, with a 0.4 uH choke from vdd at the output (`benches/bench_ports.spice`). The S-parameter figures include these parts. Small-signal benches hold bias_en and cas_en high and cas_pre low, and refuse the run when the cells carry less than 10 mA.

The -3 dB bandwidth is measured from the highest S21 at or above 0.1 GHz, and is the lowest frequency above 0.1 GHz at which S21 has fallen 3 dB below it. This is stricter than a reference at 1 GHz, because the gain of this amplifier rises below 1 GHz. Group-delay variation is the largest minus the least group delay of S21 over 0.5 to 2.5 GHz. The return-loss rows start at 0.1 GHz, a decade above the corner of the bench's DC blocks. The measurements are in `meas/rfmeas.py`, with tests in `tests/`.
