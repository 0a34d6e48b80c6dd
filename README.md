Saunter-tick
============

Saunter-tick is the receive clocking of a four-lane 400 Mb/s serial PHY on IHP SG13G2 at 1.2 V. A charge-pump PLL locks an 8-stage differential current-starved ring to 400 MHz from a 25 MHz reference (N = 16, loop bandwidth about 1 MHz). The ring's 16 phases, Δ = 156.25 ps apart, feed four flying-adder lane synthesizers. Each lane turns a 16-bit FREQ word (4 integer and 12 fractional bits, 7.5 to 15.999) into a clock of period 2·FREQ·Δ, 200 to 427 MHz, and a 4-bit PHASE word into a sampling phase in steps of Δ. Every analog block is hand-written SPICE on sg13_lv devices with the kit's rppd and cap_cmim.

```
ref 25 MHz ──► pfd ──► charge_pump ──► vctrl ──┬── loop_filter (R, C1, C2)
                ▲                               └──► vco: band DAC, V-to-I, 8 starved stages, 16 tap buffers
                │ fb                                    │ ph0 … ph15
             divider ◄── ph0 ◄─────────────────────────┤
             (÷16, div2)                                ├──► lane 0 ──► lane_clk0
                                                        ├──► lane 1 ──► lane_clk1
   bias ──► nring, ncp, pcp, vmid                       ├──► lane 2 ──► lane_clk2
   band[3:0], hold, pd, en (from the control logic)     └──► lane 3 ──► lane_clk3
   FREQ, PHASE, load ──► each lane (each lane buffers every tap at its own input)
```

Results
-------

Every transistor figure below comes from the extracted vco (Magic's extraction of the drawn cell with its parallel fingers merged, below) with the other blocks as schematics (transistors with junction areas and estimated wire loads), or from the real-number model where the row says so. Unless a row names another run, a figure was printed by its bench in a whole `.ci/run` made on 2026-12-22 in a fresh clone of commit f5a0e1f with an empty HOME, at the corners tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c. In that run both configurations ended SIGNOFF PASS, with every row of the specification and every own row met (the stretch row for random jitter is printed and gates nothing). The plan's aims that are not met yet, the misses found at the crossings (`doc/crossings.rst`, run outside CI by `make crossings`), and the parts not built yet stand in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| ring_low, lowest band 0 frequency in the window | ≤ 360 MHz | 82.2 | 73.0 | 93.9 | ring |
| ring_high, highest band 15 frequency in the window | ≥ 440 MHz | 860.8 | 616.3 | 1159.9 | ring |
| band_overlap, least overlap of adjacent bands | ≥ 0 MHz | 17.3 | 14.1 | 24.6 | ring |
| ring_startup (own row), 24 start-up cases | 1 | 1 | 1 | 1 | ring |
| drawn_ring_high, band 15 at the window top, vco alone | ≥ 440 MHz | 860.1 | 616.5 | 1160.2 | vco_alone |
| phase_step_min, shortest step over 20 mismatch samples | ≥ 136 ps | | 146.9 | | phase_steps |
| phase_step_max, longest step over 20 mismatch samples | ≤ 176 ps | | 166.1 | | phase_steps |
| select_margin at FREQ = 7.5 | ≥ 20 % | 49.4 | 24.1 | 62.9 | lane |
| misplaced_edges, runt_pulses | 0 | 0, 0 | 0, 0 | 0, 0 | lane |
| lane_period at FREQ = 8 and 12 | ≤ 2 % | 0.39 | 0.45 | 0.51 | lane |
| lane_ticks, lane_phase_shift (own rows) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | lane |
| reference_spur | ≤ −35 dBc | −80.8 | −78.6 | −81.5 | pump |
| pump_window (own row), window inside the pump's | 1 | 1 | 1 | 1 | pump |
| power, loop plus one lane in lock | ≤ 35 mW | 12.5 | | | power |
| random_jitter (estimate) | ≤ 15 ps | 11.0 | 12.3 | 9.2 | jitter |
| random_jitter_stretch (estimate) | ≤ 12 ps | 11.0 | 12.3 (missed) | 9.2 | jitter |
| lock_typical, lock_every_corner, whole loop on transistors | 1 | 1 | 1 | 1 | loop |
| model_agreement, whole transistor run against the model | ≤ 20 % | 10.4 | 5.6 | 16.1 | loop |
| divider_range (own row), divider's highest dividing frequency over the ring's band 15 at vctrl = vdd | ≥ 1.2 | ≥ 3.0 | ≥ 3.0 | ≥ 3.0 | divider |
| lock_time from reset release (model) | ≤ 15 µs | 11.02 | 11.02 | 11.86 | model |
| ramp_band_changes, ramp_loss_of_lock, ramp_cycle_slips (model) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | model |
| logic_bench, failed checks around the model | 0 | 0 | | | logic (no corner) |
| reset_unknowns, outputs unknown after reset (Icarus) | 0 | 0 | | | logic (no corner) |
| flow_violations, routing violations of the logic's stock flow | 0 | 0 | | | flow (no corner) |
| flow_setup_slack, flow_hold_slack, worst over the slow and fast Liberty corners with a 5% derate | ≥ 0 ns | +0.493, +0.071 | | | flow (no corner) |

The jitter figures are estimates from simulated sensitivities and device noise. The model rows come from the real-number model, whose parameters the model bench measures at each corner from block runs on the extracted vco and the other schematics. The lock time is set by the sequencer's counts and the number of search steps. The stretch row for random jitter gates nothing. The divider bench searches up to three times the ring's band 15 at vctrl = vdd and stops there (divider_max_at_ceiling 1), so its ratio is a lower bound. The flow rows come from the logic's stock flow run by the flow bench (`flow/run.sh`), whose figures are the worst over both Liberty corners. drawn_ring_high comes from the whole `signoff run signoff/vco.toml` in the same `.ci/run`.

The project's own figures, printed beside the rows:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Lock bands near 400 MHz, preset band | 3 to 6, 4 | 5 to 8, 6 | 3 to 5, 3 | ring |
| Kvco on the lock bands, local slopes over 7 points (MHz/V) | 283 to 439 | 180 to 356 | 309 to 476 | ring |
| Fixed-code drift, −40 to 125 °C (%) | 3.1 | 5.3 | 10.2 | ring |
| V-to-I tracking, worst over the window (mV) | 11.4 | 10.8 | 22.6 | ring |
| Vco and bias power at 400 MHz (mW) | 10.01, 0.55 | 8.82, 0.45 | 11.84, 0.67 | ring |
| Supply pushing at the lock point, 20 to 150 ns after a 20 mV step, settled, and its share of Kvco there (MHz/V, MHz/V, ratio) | −80.9, −70.3, 0.25 | +165.6, +161.1, 0.56 | −151.3, −149.3, 0.46 | ring |
| Band 15 at vmid, the band search's highest count (MHz) | 804.4 | 582.6 | 1057.0 | ring |
| Ring's band 15 at vctrl = vdd, divider's highest tested dividing frequency (MHz) | 884.7, ≥ 2654 | 627.5, ≥ 1883 | 1200.9, ≥ 3603 | divider |
| Stage current settled after pd falls, margin to the wait before en (µs) | 1.87, 1.33 | 2.51, 0.69 | 1.41, 1.79 | ring |
| Power of the loop and one lane by block: ring, lane, other lanes' input buffers, bias, pump and PFD, divider (mW) | 10.03, 1.08, 0.61, 0.47, 0.29, 0.03 | | | power |
| Random jitter by source: stage current, switching devices, pump, filter resistor (ps, estimate) | 10.1, 3.1, 2.1, 2.2 | 10.6, 4.9, 2.7, 2.6 | 8.5, 2.6, 1.6, 1.9 | jitter |
| Stage-current phase noise at 1 MHz, free-running (dBc/Hz, estimate) | −98.9 | −98.8 | −99.7 | jitter |
| Tuning lag of the ring behind vctrl at the lock point, model bench, loop bench (ns) | 8.5, 8.0 | 12.5, 12.1 | 6.7, 6.2 | model, loop |
| Model bench's coarse table against the loop's ring side at the start vctrl (ppm), pump switching charge (fC) | +662, 0.76 | −3230, 1.34 | −348, 0.16 | model |
| Crossover fc and phase margin in the model, at lock (MHz, °) | 0.98, 52.6 | 0.79, 53.5 | 1.05, 52.3 | model |
| Crossover range and least margin over both 10 ms ramps (MHz, °) | 0.92 to 1.06, 51.8 | 0.71 to 0.82, 53.1 | 1.05 to 1.28, 50.4 | model |
| Phase step σ, pooled over 20 samples at ss: stages, tap buffers, lane input, at the mux (ps) | | 2.69, 1.69, 0.76, 3.58 | | phase_steps |
| Steps at one lane's mux inputs over 20 samples (ps) | | 146.5 to 167.3 | | phase_steps |
| Steps without mismatch, the layout's systematic spread (ps) | | 154.0 to 158.8, 4.8 | | phase_steps (make phase_steps) |
| Shortest PFD pulse in lock, reset delay (ps) | 516, 192 | 693, 238 | 395, 156 | pump |
| C1 plate settling to 5 mV in hold (µs) | 3.89 | 5.19 | 2.93 | pump |
| Pump current mismatch, replica tracking over the window (%, mV) | 4.4, 4.4 | 4.4, 5.4 | 4.8, 3.9 | pump |
| Select and interlock margin of the lane at FREQ = 7.5 (%) | 49.4, 56.4 | 24.1, 40.1 | 62.9, 68.6 | lane |
| Whole loop run: final phase error over the last ten edges (ps) | +42.2 | +25.2 | +76.3 | loop |
| Whole loop run: start offset against the model's table (ppm), wall time against its 60-minute limit (min) | +1.6, 9.2 | −2.6, 8.9 | −14.1, 10.0 | loop |

Over both 10 ms ramps the model's crossover stays within 0.71 to 1.28 MHz with at least 50.4° of margin and at least 20.7% of the control window to spare each way. In the previous whole run (commit 4745aff) its lowest value at ss_1v14_125c, 0.697 MHz, fell just under the plan's 0.7 MHz, so the filter resistor was raised by 3.2% (see the design failures). Kvco on the lock bands leaves the plan's 240 to 400 MHz/V at ss and ff, and the ring's fixed-code drift at ff misses the plan's 6%. The ring's supply pushing at the lock point is 0.25 to 0.56 of Kvco there, against the plan's aim of a quarter, and its sign turns between corners. The three stand in `signoff/pending`. The steps without mismatch come from `make phase_steps SAMPLES=0` on commit 4745aff, run by hand outside CI.

The loop filter is R = 11.2 kΩ (rppd), C1 = 59 pF and C2 = 3.7 pF (cap_cmim), and the pump current is vmid over an rppd matched to R, so Icp·R is about 0.32 V and follows the supply only. The band DAC's reference is filtered by 100 kΩ of rppd and 44 pF of cap_cmim (a corner near 36 kHz), which an NMOS bypasses while en is low so the band current settles with the bias. A dummy switch of half its width takes up the bypass's channel charge as en rises. The band units' gates leak about 7 nA through the resistor, so the filtered node sits about 0.7 mV below the reference, and once en rises it drifts there with a time constant of about 4.4 µs (about 0.2% of ring frequency at ff_1v26_m40c). The ring follows vctrl through its V-to-I with a lag of 5 to 15 ns over the corners (tuning_delay_ns, from a 10 mV vctrl step in the model and loop benches), which the model's ring and its crossover and margin figures include.

The vco is drawn by `layout/vco.py` and checked alone in `signoff/vco.toml`, where signoff's drc, lvs and pex pass over the whole cell. Its one row, drawn_ring_high, is the highest frequency of the extracted ring: band 15 (b0 to b3 high) with vctrl at the top of the control window, the supply less `headroom_v` of `benches/window.toml`, which the ring and pump benches also read. The vco_alone bench feeds nring from the bias block's schematic through the loop's estimated nring wire (12 fF), with the pump's mirror inputs on ncp and pcp, loads every tap with four lanes' input buffers as the ring bench does, and raises en through 5 kΩ after the bias has settled. The layout fault crosses the ring's links at stage 0 in place of the wrap, and lvs catches it.

The netlist that every bench simulates for the vco is Magic's extraction (`signoff extract`) with identical parallel fingers, those with the same nets, model, w, l and junction areas, merged into one device by m (`layout/merge_fingers.py`, run by `make extract`): 377 devices in place of 2139 fingers. A unit test holds the merged netlist to the flat one within 0.1% in frequency and supply current on one ring point (band 15 near the window top at tt, about 782 MHz). The kit draws w and l once for each instance, so a merged device varies as one finger does, as a multi-finger instance of the schematic does. Over four mismatch seeds of that ring point at tt (mos_tt_mismatch, run by hand on the first drawn vco), the merged netlist's frequency varied with σ = 3.55 MHz against 1.49 MHz flat, and the delay from ph0 to ph4 with σ = 3.29 ps against 1.20 ps, so the phase step rows on the merged netlist are pessimistic against the flat one by about 2.5 times in σ.

Measured against the schematic without its wire loads at the window's centre in bands 0, 5, 10 and 15, the extracted ring runs at k = 0.87 to 0.89 of it at tt_1v20_25c, 0.83 to 0.86 at ss_1v14_125c and 0.91 to 0.93 at ff_1v26_m40c (ring bench points run by hand on the first drawn vco with the gain array of the schematic).

The loop bench runs the whole loop on transistors (run_kind 1) where the whole run holds at most 48 reference cycles, which it does at every corner (40). The choice is written in the bench as a count and never rests on measured seconds, so a loaded machine can't change which run a row comes from. 40 cycles took 21 to 23 CPU minutes on the extracted vco, and the bench still prints its estimate from a short run (whole_run_estimate_minutes), with the whole run's wall time against its 60-minute limit (whole_run_wall_minutes, whole_run_limit_minutes). The whole run lasts two R·C1 of the filter as netlisted, and at least 40 reference cycles, after a 1.24 ns phase error, with every step held at 49.62 ps. That is fifty steps and a golden fraction a 400 MHz ring cycle, so the time points slide across the ring's edges from cycle to cycle and the few ps by which they move an edge average out. Before the phase error the ring runs free from en for about 110 ns with the divider in reset. The run starts where the loop's own ring side gives 400 MHz over the free run's window (40 to 100 ns after en), and is compared with the real-number model started from the same band, C1 plate, vctrl and phase error (model_agreement). The model's tuning table for that comparison holds the start vctrl and 30 mV each side, read in the loop's ring-side deck over the same window, and its pump carries the charge that the transistor pump's switches add to every comparison (pump_switch_charge_fc, from the pfd and pump with ref and fb in phase). The bench prints the ring's frequency over the free run's window against that table at the ring's control (start_offset_ppm, vctrl through the tuning lag) and fails when it is more than 20 ppm off. Where two R·C1 of the filter pass 48 reference cycles (run_kind 2), lock comes from the specification's split, and the model is compared with a transistor run from the same start that lasts two R·C1 or 48 cycles, whichever is fewer, and never fewer than 24 (comparison_cycles). Its figures start with comparison_run_. A comparison that is missing, or shorter than its transistor run, stops the bench with an error. Note that model_error_pct is an rms over the run's edges and falls as the run is cut, because the model and the transistors part most in the tail. At ff_1v26_m40c on the extracted vco, in a copy of the bench with its limit lowered to 15 minutes and run by hand on the first drawn vco, a comparison run of 24 cycles read 9.9% and the whole run of 40 cycles 15.0%, although the first run repeated the second's phase errors exactly. The lane bench runs the ring and one lane on transistors in one run from reset on a running ring, trimmed to 400 MHz under all four lanes' input buffers. The power bench runs the whole loop and one lane on transistors for one reference cycle, started in lock, with one supply a block. The logic bench closes `pll_ctrl` around the model with parameter sets at both ends of the measured ranges, and the model bench measures the blocks at its corner and runs lock, the 10 ms temperature ramps both ways and the lane sweep on the model.

CPU minutes of each bench in that run (`.ci/run` lists them with the wall time):

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 14.6 | 13.9 | 15.8 |
| lane | 9.7 | 8.3 | 11.6 |
| ring | 9.5 | 8.3 | 8.6 |
| model | 9.4 | 8.2 | 9.5 |
| divider | 3.7 | 3.5 | 4.6 |
| jitter | 2.4 | 2.3 | 2.8 |
| pump | 2.3 | 2.2 | 3.1 |
| power | 4.9 | | |
| phase_steps, 20 samples | | 18.8 | |
| flow (no corner, two threads) | 3.6 | | |
| logic (no corner) | 0.8 | | |
| vco_alone (signoff/vco.toml) | 0.2 | 0.3 | 0.2 |

The benches took 183 CPU minutes and the faults' reruns in patched copies 34 more (the pump fault reruns the pump bench and the bias fault the model bench at every corner), 217 in all. `.ci/run` took 45 minutes on 8 cores, with one signoff run a core. The rows took 26 minutes and the faults 18, and the unit tests (2 minutes) ran beside them. The loop's three whole transistor runs took 8.9 to 10.0 minutes of wall time against their 60-minute limit. The model bench builds the loop's ring-side points and the pump's switching charge itself (ring_side_cpu_minutes 2.0 to 2.3, switch_charge_cpu_minutes 0.9). This machine ran the benches faster on this day than in the earlier whole runs (the loop's whole run took 21 to 23 CPU minutes then).

Running it
----------

The project needs:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`).
- Verilator 5 and Icarus Verilog 13 for the model and the logic, and Yosys with `read_slang` built in for `make lint`.
- Python 3 with the packages of `requirements.txt`, which the commands below install.

| Command | What it does |
|---|---|
| `make test` | `make extract`, then side by side the unit tests, `make lint`, `make logic-unit`, and `signoff run` whole on `signoff/saunter_tick.toml` and `signoff/vco.toml` |
| `make ring`, `make lane`, `make loop`, `make model`, `make jitter`, `make pump` | that bench at tt_1v20_25c (`CORNER=ss_1v14_125c make lane` picks another corner); `make loop` and `make jitter` redraw their plots |
| `make power` | the power bench at tt_1v20_25c, where the row holds |
| `make divider` | the divider bench at tt_1v20_25c: the ring's band 15 at vctrl = vdd and the divider's highest dividing frequency, searched up to three times that |
| `make crossings` | each block's shortest bench once at the four crossings of the supply, temperature and passive corners (`benches/crossings/crossings.toml`), outside CI, and the whole loop at the crossing of least margin; the results are in `doc/crossings.rst` |
| `make flow` | `pll_ctrl` through the kit's stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate, on two threads (`flow/run.sh`, results under `build/flow`) |
| `make model-build` | builds the real-number model alone |
| `make phase_steps` | the phase_steps bench at ss_1v14_125c over its 20 mismatch samples, three at a time, then once without mismatch, which prints the systematic steps (step_systematic_min_ps, step_systematic_max_ps, step_systematic_spread_ps); `SAMPLES=0` gives that run alone |
| `make lint`, `make logic-unit`, `make reset-test` | Verilator lint and Yosys synthesis of `pll_ctrl`, its unit testbenches in Icarus, and the reset test |
| `make layout`, `make layout-plot` | draws the vco into `build/gds/vco.gds` with the kit's PCells (run by `$PYTHON_EXE`, which has the klayout module), and redraws its plot |
| `make extract` | draws and extracts the vco and merges its parallel fingers into `build/merged/vco.spice`, which both configurations simulate |
| `signoff run signoff/vco.toml` | drc, lvs and pex of the drawn vco, its row drawn_ring_high (vco_alone bench) and its layout fault |

`.ci/run` prints every bench's wall and CPU minutes after the sign-off run (`tools/bench_times.py`), then `signoff/pending`.

Layout
------

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: bias, pfd, charge_pump, loop_filter, vco, divider, lane, and `pll.spice`, which only wires them |
| `flow/` | the OpenROAD-flow-scripts configuration of `pll_ctrl`, its constraints (`pll_ctrl.sdc`) and the script that runs it |
| `rtl/` | `pll_ctrl`: sequencer, band search, frequency counter, lock detector and registers, with its register map in `rtl/README.rst` and its unit testbenches |
| `model/` | the real-number model of every block, closed around `pll_ctrl` and run by Verilator (`model/README.rst`) |
| `noise/` | the noise budget: loop transfer functions, phase noise by source, impulse sensitivity and jitter integration |
| `benches/` | the benches that `signoff` runs, each with its ngspice deck templates in a folder of its name, the control window (`benches/window.toml`), and the block benches under `benches/blocks/` (`signoff sim benches/blocks/blocks.toml BENCH`) |
| `tick/` | the measurements and deck set-up that the benches share, with the lane's accumulator model |
| `layout/` | `vco.py`, which draws the vco cell: the ring in the interleaved order, the mirrors, band DAC, V-to-I, resistors, filter capacitor and enable inverters |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, `saunter_tick.toml` for the PLL and `vco.toml` for the drawn vco alone, with the locked limits of the specification and the pending list |
| `doc/` | the design review table, the design failures met so far, and the plots with their generators |

The tuning curves come from the ring bench at each corner in the whole CI run of commit 4745aff, the run before the one named above (three points a band; the seven-point slopes above are the bench's own). The lock transient is the loop bench's whole transistor run at tt_1v20_25c in the same run, with the model's step response from the same start beside it. The phase noise by source is the jitter bench's estimate at tt_1v20_25c in the same run. All three come from the extracted vco with the other blocks as schematics, and were drawn from that run's folders by the generators in `doc/plots/`. The last plot is the vco as `layout/vco.py` draws it (`make layout-plot`).

![Tuning curves](doc/plots/tuning.png)

![Lock transient](doc/plots/lock.png)

![Phase noise by source](doc/plots/phase_noise.png)

![Drawn vco](doc/plots/vco_layout.png)
