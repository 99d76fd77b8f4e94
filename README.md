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
 vcas, vsteer <-- cascode_bias      clk, pd, gain_lo, lp --> sequencer --> bias_en, cas_en, cas_pre, steer_en, lp_en, ready
 * Rg and Rd are trimmed together by trim[3:0]
```

## Results

Every figure below is from the whole sign-off run. Every block but the line sections is drawn and extracted with its capacitance, and every row runs on those extractions: the core (the four cells and the bias mirror), the cascode bias, the termination (used for Rg and Rd), the decoupling, and the sequencer as its block routed by the stock OpenROAD flow. The line sections stay SPICE netlists of RLC ladders outside the drawn blocks. Each deck finds the termination trim code from the IP's pins at 27 C before it runs. Rows that are not met, and parts of the specification that are not built, are listed in `signoff/pending`.

<!-- results begin -->
Written by `make results` from the last whole run of `signoff run signoff/distamp.toml` (verdict SIGNOFF OPEN). The Source column says what each figure comes from. For the analog rows it is the netlists that the run simulated, read from its own copies: the core, the cascode bias, the termination, the decoupling and the routed sequencer as their extractions with capacitance, and the line sections as SPICE netlists. The model rows compare the Verilog-A model with the extracted core, and the sequencer's logic rows come from its RTL in Icarus and its block routed by the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| S21 at 1 GHz | at least 7 | 10.021 | dB | ss_hot | 10.021 | 11.216 | met | extracted blocks |
| S21 at 1 GHz, stretch | at least 9 | 10.021 | dB | ss_hot | 10.021 | 11.216 | met (stretch) | extracted blocks |
| S21 at 1 GHz over mismatch, every sample | at least 7 | 10.489 | dB | tt sample 7 | 10.489 | 10.865 | met | extracted blocks |
| -3 dB bandwidth above 1 GHz | at least 3 | 8.3563 | GHz | ss_hot | 8.3563 | 8.3563 | met | extracted blocks |
| group-delay variation, 0.5 to 2.5 GHz | at most 25 | 12.793 | ps | ff_hot | 4.1925 | 12.793 | met | extracted blocks |
| largest S11, 0.1 to 3 GHz | at most -7 | -8.6565 | dB | ff_hot | -9.4274 | -8.6565 | met | extracted blocks |
| largest S22, 0.1 to 3 GHz | at most -7 | -20.414 | dB | ss_hot | -24.223 | -20.414 | met | extracted blocks |
| least Rollett K, 10 MHz to 10 GHz | at least 1 | 3.6762 |  | ff_cold | 3.6762 | 7.632 | met | extracted blocks |
| largest \|delta\|, 10 MHz to 10 GHz | at most 1 | 0.59954 |  | ss_hot | 0.58321 | 0.59954 | met | extracted blocks |
| noise figure at 1 GHz, estimated from .noise | at most 7 | 5.5161 | dB | ss_hot | 4.3065 | 5.5161 | met (stretch) | extracted blocks |
| gain of a 1 GHz tone after wake-up, transient | at least 7 | 10.522 | dB | tt | 10.522 | 10.522 | met | extracted blocks |
| gain of a 1 GHz tone after wake-up, transient, every corner | at least 7 | 9.9381 | dB | ss_hot | 9.9381 | 11.14 | met | extracted blocks |
| power-down release to tone within 1 dB of final and ready asserted | at most 100 | 66.628 | ns | ss_cold | 65.947 | 66.628 | met | extracted blocks |
| power while amplifying | at most 60 | 36.101 | mW | tt | 36.101 | 36.101 | met | extracted blocks |
| power-down current, bench reference excluded | at most 5 | 0.36785 | uA | ff_hot | 0.36785 | 0.36785 | met | extracted blocks |
| group-delay variation saved against a lumped ladder | at least 1 | 5.5091 | ps | tt | 5.5091 | 5.5091 | met | extracted blocks |
| \|S21 of the model - S21 of the transistors\| at 1 GHz | at most 0.5 | 0.039185 | dB | ff_hot | 0.033497 | 0.039185 | met | model against the extracted blocks |
| self-checking bench failures | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| outputs unknown after reset | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| detailed-route violations | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met | routed block, stock flow |
| worst setup slack, slow and fast | at least 0 | 6.0864 | ns | tt | 6.0864 | 6.0864 | met | routed block, stock flow |
| worst hold slack, slow and fast | at least 0 | 0.2028 | ns | tt | 0.2028 | 0.2028 | met | routed block, stock flow |
| \|Y11 of the model cell - Y11 of cell 1\| / \|Y11 of cell 1\|, largest over 0.5 to 1.5 GHz | at most 5 | 1.2827 | % | ss_hot | 0.45967 | 1.2827 | met | model against the extracted blocks |
| \|Y21 of the model cell - Y21 of cell 1\| / \|Y21 of cell 1\|, largest over 0.5 to 1.5 GHz | at most 5 | 0.15686 | % | ff_cold | 0.11889 | 0.15686 | met | model against the extracted blocks |
| \|Y22 of the model cell - Y22 of cell 1\| / \|Y22 of cell 1\|, largest over 0.5 to 1.5 GHz | at most 5 | 0.4059 | % | ss_hot | 0.25233 | 0.4059 | met | model against the extracted blocks |
| largest \|S21 of the model - S21 of the transistors\| in dB, 0.1 to 3 GHz | at most 0.3 | 0.062818 | dB | ff_cold | 0.039139 | 0.062818 | met | model against the extracted blocks |
| largest \|S11 of the model - S11 of the transistors\|, complex, 0.1 to 3 GHz | at most 0.05 | 0.0074457 |  | ff_cold | 0.0060538 | 0.0074457 | met | model against the extracted blocks |
| \|group-delay variation of the model - that of the transistors\|, 0.5 to 2.5 GHz | at most 2 | 0.49059 | ps | ff_cold | 0.013201 | 0.49059 | met | model against the extracted blocks |
| highest drain-line voltage after power-down is entered | at most 1.95 | 1.9243 | V | ff_cold | 1.9166 | 1.9243 | met | extracted blocks |
| pd's rise to vcas below 0.2 V, ahead of the idle-current window | at most 800 | 722.37 | ns | ss_hot | 367.41 | 722.37 | met | extracted blocks |
| boost charge while the vcas pull-down is on, pd raised inside the precharge | at most 1 | 1.6651e-05 | fC | ff_hot | 6.6718e-12 | 1.6651e-05 | met | extracted blocks |
| first wake-up after power-on, pd released 3 us after the supply | at most 100 | 87.1 | ns | ss_cold | 66.186 | 87.1 | met | extracted blocks |
| S21 at 1 GHz in high gain less S21 at 1 GHz in low gain | at least 5, at most 7 | 6.3423 | dB | ff_cold gain_lo=1 | 6.2532 | 6.3423 | met | extracted blocks |
| largest S11, 0.1 to 3 GHz, in low gain | at most -7 | -8.671 | dB | ff_hot gain_lo=1 | -9.441 | -8.671 | met | extracted blocks |
| largest S22, 0.1 to 3 GHz, in low gain | at most -7 | -23.973 | dB | ff_cold gain_lo=1 | -30.73 | -23.973 | met | extracted blocks |
| -3 dB bandwidth above 1 GHz, in low gain | at least 3 | 8.5929 | GHz | ss_hot gain_lo=1 | 8.5929 | 8.8389 | met | extracted blocks |
| group-delay variation, 0.5 to 2.5 GHz, in low gain | at most 25 | 15.635 | ps | ff_cold gain_lo=1 | 4.0607 | 15.635 | met | extracted blocks |
| least Rollett K, 10 MHz to 10 GHz, in low gain | at least 1 | 15.072 |  | ff_cold gain_lo=1 | 15.072 | 24.962 | met | extracted blocks |
| largest \|delta\|, 10 MHz to 10 GHz, in low gain | at most 1 | 0.59675 |  | ss_hot gain_lo=1 | 0.58006 | 0.59675 | met | extracted blocks |
| supply power after wake-up in low power, in either gain | at most 30 | 29.504 | mW | tt gain_lo=1 lp=1 | 28.698 | 29.504 | met | extracted blocks |
| S21 at 1 GHz in low power, typical | at least 9 | 9.5548 | dB | tt lp=1 | 9.5548 | 9.5548 | met | extracted blocks |
| S21 at 1 GHz in low power | at least 7 | 8.9668 | dB | ss_hot lp=1 | 8.9668 | 10.194 | met | extracted blocks |
| largest S11, 0.1 to 3 GHz, in low power | at most -7 | -8.4946 | dB | ff_hot lp=1 | -9.3992 | -8.4946 | met | extracted blocks |
| largest S22, 0.1 to 3 GHz, in low power | at most -7 | -20.257 | dB | ss_hot lp=1 | -23.471 | -20.257 | met | extracted blocks |
| -3 dB bandwidth above 1 GHz, in low power | at least 3 | 8.3122 | GHz | ss_hot lp=1 | 8.3122 | 8.6737 | met | extracted blocks |
| group-delay variation, 0.5 to 2.5 GHz, in low power | at most 25 | 12.51 | ps | ff_hot lp=1 | 4.048 | 12.51 | met | extracted blocks |
| least Rollett K, 10 MHz to 10 GHz, in low power | at least 1 | 4.4053 |  | ff_cold lp=1 | 4.4053 | 9.2326 | met | extracted blocks |
| largest \|delta\|, 10 MHz to 10 GHz, in low power | at most 1 | 0.6083 |  | ss_hot lp=1 | 0.58989 | 0.6083 | met | extracted blocks |
| pd's release to tone within 1 dB and ready, in each mode | at most 100 | 66.635 | ns | ss_cold gain_lo=0 lp=1 | 66.628 | 66.635 | met | extracted blocks |
| vgb held in power-down less vgb awake, in each power mode | at least -16, at most 16 | -31.64 | mV | ff_cold lp=1 | -31.64 | 12.508 | missed | extracted blocks |
<!-- results end -->

![S-parameters and group delay at tt](doc/plots/sparam_tt.png)

The plot above shows `distamp_analog` with the extracted core at tt, with the bench's DC blocks and choke. `doc/plots/sparam_ss_hot.png` shows the same at ss_hot, where the search sets code 14. The plot below compares the lines against a lumped constant-k ladder of the same actual cutoff, with the bench removed from both (`benches/lines.sp` at tt). The three plots are written by `make plots` from the last signoff run.

![Group delay of the two ladders at tt](doc/plots/lines_tt.png)

The drawn core, 576.6 um by 39.9 um with the steering cascodes, is shown below (`make layout-png`). Its floorplan, current paths, matching and extracted tap capacitances are described in `doc/layout.rst`, which also shows the cascode bias, the termination, the decoupling and the routed sequencer.

![Layout of the core](doc/plots/distamp_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | input | RF input, 50 ohm, AC-coupled on the board |
| out | output | RF output, 50 ohm. The drain DC is fed through an external choke from vdd |
| clk | input | 100 MHz clock for the sequencer |
| pd | input | power-down, high to sleep. It must be high from power-on until vdd and the clock are stable, and for at least 3 us with iref flowing |
| gain_lo | input | low gain, 6 dB below high gain with the same match. Set before pd falls, latched at wake-up |
| lp | input | low power, under 30 mW at tt. Set before pd falls, latched at wake-up |
| ready | output | high once the amplifier has woken |
| trim0, trim1, trim2, trim3 | input | termination trim code, trim3 the most significant bit, nominal 8 |
| iref | input | 100 uA reference current, pushed into the pin. It must stay on in power-down |
| vdd, vss | supply | 1.71 V to 1.89 V |

## Blocks

| Block | File |
|---|---|
| gain cell, cascode common source with a steering cascode for low gain | `ip/gain_cell.spice` |
| bias mirror, replica cell, low-power units and power-down hold | `ip/bias_mirror.spice` |
| core, four cells and the bias mirror | `ip/distamp_core.spice` |
| cascode bias with precharge, weak pull-down and the vsteer drive | `ip/cascode_bias.spice` |
| trimmed termination | `ip/termination.spice` |
| vgb, vcas and vsteer decoupling, MIM arrays | `ip/decoupling.spice` |
| line section, eight-segment RLC ladder | `ip/line_section.spice` |
| lines, terminations, vgb network and decoupling, shared by the amplifier, the lumped ladder and the model amplifier | `ip/distamp_network.spice` |
| analog amplifier | `ip/distamp_analog.spice` |
| whole IP with the sequencer | `ip/distamp.spice` |
| lumped comparison amplifier | `ip/distamp_lumped.spice` |
| sequencer | `rtl/distamp_seq.sv` |
| layout of the core | `layout/distamp_core.tcl` |
| layouts of the cascode bias, the termination and the decoupling | `layout/cascode_bias.tcl`, `layout/termination.tcl`, `layout/decoupling.tcl` |
| layout of the sequencer, routed by the stock flow | `flow/config.mk`, `layout/seq_gds.py` |
| cell model, Verilog-A | `model/distamp_cell.va` |
| model amplifier, four model cells on the lines | `model/distamp_model.spice` |

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, electrical characteristics over the corners, the trim procedure, the 1 dB compression point and the application rules. The line design and the terminations' trim are derived in `doc/lines.rst` (`tclsh tools/lines.tcl` prints its table). `doc/layout.rst` describes the drawn core and the other drawn blocks, `doc/model.rst` the cell model and its bench, `doc/eye.rst` the eye, `doc/sequencer.rst` the sequencer with its bench and flow, and `doc/crossings.rst` the runs outside the corners. `doc/design_review.rst` holds the findings of the plan's review and what covers each, and `doc/failures.rst` the design failures met so far.

## Use

The project needs the SKY130 kit under `PDK_ROOT`, ngspice, Yosys, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME`, Magic, netgen, KLayout, Tcl, Python 3 with pip, and `signoff`, the sign-off command of this design flow. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Build the routed sequencer (the stock flow, about 70 s), the layouts of the drawn blocks, the core's own extraction with resistance and the cell model, and simulate every bench at the typical corner side by side, one folder and log each in `build/tt`, printing their figures:

```
make tt
```

The power_on deck runs its 2990 ns of power-down at a 1 ns step and then the last 210 ns, with the tone and the wake-up, from that state at the wake deck's 50 ps step, which gives the same figures as one run at 50 ps (wake_ns within 0.2 ps at tt). With the build already made, the Python packages installed and 8 cores, `make tt` took 11 min 58 s. The power_on deck sets that time, with the extracted routed sequencer and the cascode bias's precharge follower in its transient, and every deck first reads the sixteen trim codes.

Run the measurement tests and the whole sign-off of each configuration in `signoff/` (`distamp.toml`, every row over the corners and the mismatch samples; `distamp_core.toml`, `cascode_bias.toml`, `termination.toml`, `decoupling.toml` and `distamp_seq.toml`, DRC, LVS and extraction of each drawn block with its own rows), then print the open list:

```
make check
```

Every target that runs Python (tt, test, check, crossings, plots, datasheet, touchstone and eye) first installs the packages of `requirements.txt` with pip into the `python3` on the path, once, and again whenever that file changes (`make packages`, stamp `build/packages.stamp`). pip runs with a throw-away HOME when HOME is unset or read-only.

CI runs `bash .ci/run`, which installs the same packages and then runs `make check`. On a clean clone with 8 cores and an empty HOME it took 23 min 02 s and, in a second clean clone, 27 min 25 s, of which the routed sequencer's flow in `make all` took 50 to 68 s. The spec rows of `signoff/distamp.toml` took 14 min 45 s to 18 min 58 s, with the ten mismatch samples, the two power-on runs at a coarse step until shortly before the release, the model bench with its band sweeps at five corners and the sequencer's flow among them, and its four planted faults 161 to 182 s. The core's own sign-off took about 80 s with its two faults, the routed sequencer's about 100 s with its fault, the cascode bias's about 70 s, and the termination and the decoupling under half a minute each.

`make results` writes the table above from the last sign-off run, and `make plots` the plots of this page and of the datasheet. `make datasheet` runs `make plots` and then writes the electrical characteristics, the trim codes found at each corner and the figure captions into `doc/datasheet.rst` from the same run (`tools/datasheet.tcl`). results, plots and datasheet read the run folder given as `RUN`, by default `build/signoff/distamp`.

`make compression` measures the output 1 dB compression point at 1 GHz on the extracted core at tt and ss_hot (`benches/compression.sp` through `records/compression.toml`, which includes `signoff/distamp.toml`) and writes its table into the datasheet. It takes about eight minutes with one core for each corner, and CI never runs it. `make touchstone` runs the sparam bench at the five corners and leaves `build/touchstone/distamp_CORNER.s2p` for system simulation, which is not committed. `make layout` runs `layout/distamp_core.tcl`, `layout/cascode_bias.tcl`, `layout/termination.tcl` and `layout/decoupling.tcl` in Magic and writes their GDS into `build/layout/`, `make layout-png` the layout plots, `make layout-caps` the extracted capacitance at the taps, `make layout-check` the core's sign-off alone, and `make tap-check` the tap check of every drawn block (each p-tap on metal to vss, or over deep n-well to a port of its own), which `make check` runs.

`make seq-sim` runs the sequencer's self-checking bench and its reset test in Icarus on the RTL, in under a second. `make seq-flow` runs the sequencer through the kit's stock OpenROAD flow for sky130hd at 100 MHz with a slow and a fast corner, in about a minute, and writes only below `build/flow`. Both are benches of `signoff/distamp.toml` that run once, without corners, and `doc/sequencer.rst` describes them with their figures. `make seq-route`, part of `make all`, runs the same flow once into `build/seq_route`, in about 70 s, and writes the routed GDS `build/seq/distamp_seq.gds` and its netlist on the kit's cells `build/seq/distamp_seq.spice`, which every deck that holds the sequencer simulates as an extraction. `signoff run signoff/distamp_seq.toml` signs off the routed block alone, with its DRC, LVS and a row on its ready count.

`make model` compiles the cell model `model/distamp_cell.va` with OpenVAF into `build/model/distamp_cell.osdi`, which every simulation of `signoff/distamp.toml` loads. `make model-table` writes the model bench's parameters at the five corners from the last whole sign-off run into `doc/datasheet.rst` (another page with `MODEL_TABLE=FILE`), and fails if a corner's figures are missing. `make eye` runs the PRBS7 eye of the model amplifier at the five corners, beside an ideal amplifier of the same gain on the same bench networks and the model amplifier on ideal bias tees (never in CI), and writes `doc/plots/eye_tt.png`. Its record is in `doc/eye.rst`.

`make sweep` sweeps the vgb capacitance, a resistance in series with the replica and the line's end sections at the five corners in copies of the project below `build/sweep` (never in CI). Its record, and the reason for the chosen vgb capacitor, are in `doc/lines.rst`.

`make crossings` runs the benches outside the corners: the other supply end, passives against transistors, each termination 3 % off its code, the vgb capacitor 10 % off, and pd's release swept over one clock cycle at every corner (`make crossings-release` runs the sweep alone). It takes well over an hour, CI never runs it, and its record is in `doc/crossings.rst`.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| sparam | `benches/sparam.sp` | s21_1g_db, flat_db, bw3db_ghz, gdv_ps, s11_max_db, s22_max_db, k_min, delta_max |
| noise | `benches/noise.sp` | nf_1g_db |
| wake | `benches/wake.sp` | wake_ns, ready_ns, tone_ns, tone_gain_db, power_mw |
| pd | `benches/pd.sp` | pd_current_ua, drain_peak_v, turn_off_ns |
| precharge | `benches/precharge.tcl` on `benches/precharge_circuit.spice` | boost_charge_fc with pd raised inside the vcas precharge, overlap_ps of cas_pre high and cas_en low |
| lines | `benches/lines.sp` | gdv_line_ps, gdv_lumped_ps, gdv_saved_ps |
| power_on | `benches/power_on.sp` | wake_ns of the first wake-up after power-on |
| model | `benches/model.tcl` | s21_model_db, s21_transistor_db, s21_error_db, y11_error_percent, y21_error_percent, y22_error_percent, s21_band_error_db, s11_band_error, gdv_model_ps, gdv_transistor_ps, gdv_error_ps, gm_ms, tau_ps, cgs_ff, cds_ff, ro_ohm, rgate_ohm, cgate_ff, ids_ma, replica_ohm, trim_code |
| seq_sim | `tests/seq/run.tcl`, Icarus on the RTL | failures, unknown_outputs |
| seq_flow | `flow/run.tcl`, the stock OpenROAD flow | route_violations, setup_slack_ns, hold_slack_ns |
| core_dc | `benches/core_dc.sp` | cell_current_ma, each cell's current, spread_percent, vgb_v and y21_ms of the core alone, on its extraction with resistance (`signoff/distamp_core.toml`) |
| seq_ready | `benches/seq_ready.sp` | ready_edges and ready_ns of the extracted sequencer alone (`signoff/distamp_seq.toml`) |
| cascode_wake | `benches/cascode_wake.sp` | vcas_error_mv of the cascode bias at ready (`signoff/cascode_bias.toml`) |
| cascode_loop | `benches/cascode_loop.tcl` | loop_gain_db, unity_mhz and phase_margin_deg of the precharge follower, and the vcas impedance of the extracted block (`signoff/cascode_bias.toml`) |
| termination_dc | `benches/termination_dc.sp` | r_code0 to r_code15, steps_not_falling, nearest_code and rg_rd_percent of the termination at 27 C, and r_corner_code8 and rg_rd_corner_percent at the corner's temperature (`signoff/termination.toml`) |
| decoupling_ac | `benches/decoupling_ac.sp` | cvgb_pf and cvcas_pf of the decoupling at 1 MHz (`signoff/decoupling.toml`) |
| compression | `benches/compression.sp` | gain_small_db, p1db_in_dbm, p1db_out_dbm, drain_p1db_v, drain_limit_in_dbm (`records/compression.toml`, outside CI) |

Every deck that holds the amplifier includes `benches/trim.spice`, which finds the termination trim code as a tester would, from the pins alone. With the amplifier in power-down, the choke opened and 1 mA drawn from `out`, it reads Rd = (V(vdd) - V(out)) / 1 mA less the drain line's 13.33 ohm at each code, every reading at 27 C, and keeps the code nearest 47.8 ohm. The corner's temperature is then restored with that code held, and the deck prints trim_code and rd_ohm with its figures. The run is void if a reading was not taken at 27 C or none is finite.

Every bench drives the input from 50 ohm through a 159 pF DC block and loads the output with 50 ohm through a 159 pF DC block, with a 0.4 uH choke from vdd at the output (`benches/bench_ports.spice`), whose 1 mohm series resistance is raised to open it for the trim readings. The S-parameter figures include these parts. Small-signal benches hold bias_en and cas_en high and cas_pre low, and refuse the run when the cells carry less than 10 mA.

The -3 dB bandwidth is measured from the highest S21 at or above 0.1 GHz, and is the lowest frequency above 0.1 GHz at which S21 has fallen 3 dB below it. This is stricter than a reference at 1 GHz, because the gain of this amplifier rises below 1 GHz. Group-delay variation is the largest minus the least group delay of S21 over 0.5 to 2.5 GHz. Flatness (flat_db) is the largest minus the least S21 over 0.1 to 3 GHz, and no row holds it, because it trades against the group-delay row (`doc/lines.rst`). The return-loss rows start at 0.1 GHz, a decade above the corner of the bench's DC blocks. The measurements are in `meas/rfmeas.py`, with tests in `tests/`.
