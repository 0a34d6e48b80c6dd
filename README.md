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

Every figure below comes from the schematic (transistors with junction areas and wire loads estimated from the ring's interleaved floorplan), because the ring is not drawn yet, or from the real-number model where the row says so. Unless a row names another run, a figure was printed by its bench in the whole `signoff run signoff/saunter_tick.toml` that `.ci/run` made on 2026-12-21 in a fresh clone of commit a60b9e3 with an empty HOME, at the corners tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c. At ff_1v26_m40c the whole loop ended 40 reference cycles on a static phase offset of about +133 ps, so it missed lock_every_corner by its last ten edges, and the model missed model_agreement there. Both stand in `signoff/pending`. Every row that is not met, and every part not built yet, stands in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| ring_low, lowest band 0 frequency in the window | ≤ 360 MHz | 102.3 | 96.2 | 113.7 | ring |
| ring_high, highest band 15 frequency in the window | ≥ 440 MHz | 886.9 | 653.6 | 1141.5 | ring |
| band_overlap, least overlap of adjacent bands | ≥ 0 MHz | 93.8 | 68.3 | 111.6 | ring |
| ring_startup (own row), start from the latched state | 1 | 1 | 1 | 1 | ring |
| phase_step_min, shortest step over 20 mismatch samples | ≥ 136 ps | | 146.4 | | phase_steps |
| phase_step_max, longest step over 20 mismatch samples | ≤ 176 ps | | 167.9 | | phase_steps |
| select_margin at FREQ = 7.5 | ≥ 20 % | 47.9 | 24.0 | 62.7 | lane |
| misplaced_edges, runt_pulses | 0 | 0, 0 | 0, 0 | 0, 0 | lane |
| lane_period at FREQ = 8 and 12 | ≤ 2 % | 0.41 | 0.31 | 0.55 | lane |
| lane_ticks, lane_phase_shift (own rows) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | lane |
| reference_spur | ≤ −35 dBc | −79.7 | −78.0 | −80.2 | pump |
| pump_window (own row), window inside the pump's | 1 | 1 | 1 | 1 | pump |
| power, loop plus one lane in lock | ≤ 35 mW | 11.5 | | | power |
| random_jitter (estimate) | ≤ 15 ps | 11.5 | 13.1 | 9.5 | jitter |
| random_jitter_stretch (estimate) | ≤ 12 ps | 11.5 | 13.1 (missed) | 9.5 | jitter |
| lock_typical, lock_every_corner, whole loop on transistors | 1 | 1 | 1 | 0 (missed) | loop |
| model_agreement, whole transistor run against the model | ≤ 20 % | 16.0 | 8.4 | 36.3 (missed) | loop |
| lock_time from reset release (model) | ≤ 15 µs | 9.66 | 9.66 | 9.66 | model |
| ramp_band_changes, ramp_loss_of_lock, ramp_cycle_slips (model) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | model |
| logic_bench, failed checks around the model | 0 | 0 | | | logic (no corner) |
| reset_unknowns, outputs unknown after reset (Icarus) | 0 | 0 | | | logic (no corner) |

The jitter figures are estimates from simulated sensitivities and device noise. The model rows come from the real-number model, whose parameters the model bench measures at each corner from schematic block runs. The lock time is set by the sequencer's counts, so it is the same at every corner. The stretch row for random jitter gates nothing.

The project's own figures, printed beside the rows:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Lock bands near 400 MHz | 3 to 5 | 4 to 7 | 2 to 5 | ring |
| Kvco on the lock bands, local slopes over 7 points (MHz/V) | 340 to 405 | 225 to 357 | 310 to 454 | ring |
| Fixed-code drift, −40 to 125 °C (%) | 4.5 | 5.4 | 10.9 | ring |
| V-to-I tracking, worst over the window (mV) | 11.3 | 10.8 | 22.5 | ring |
| Vco and bias power at 400 MHz (mW) | 9.04, 0.56 | 7.74, 0.45 | 10.99, 0.68 | ring |
| Power of the loop and one lane by block: ring, lane, other lanes' input buffers, bias, pump and PFD, divider (mW) | 9.02, 1.08, 0.61, 0.47, 0.31, 0.03 | | | power |
| Random jitter by source: stage current, switching devices, pump, filter resistor (ps, estimate) | 10.6, 3.0, 2.2, 2.5 | 12.0, 3.6, 2.8, 2.7 | 8.7, 2.6, 1.6, 2.0 | jitter |
| Stage-current phase noise at 1 MHz, free-running (dBc/Hz, estimate) | −98.0 | −98.5 | −99.3 | jitter |
| Crossover fc and phase margin in the model (MHz, °) | 1.11, 54.6 | 0.82, 56.8 | 1.19, 54.1 | model |
| Phase step σ, pooled over 20 samples at ss: stages, tap buffers, lane input, at the mux (ps) | | 3.05, 1.55, 0.72, 3.75 | | phase_steps |
| Steps at one lane's mux inputs over 20 samples (ps) | | 146.0 to 167.2 | | phase_steps |
| Shortest PFD pulse in lock, reset delay (ps) | 516, 191 | 694, 238 | 393, 155 | pump |
| C1 plate settling to 5 mV in hold (µs) | 3.79 | 5.07 | 2.85 | pump |
| Pump current mismatch, replica tracking over the window (%, mV) | 4.4, 4.5 | 4.5, 5.6 | 4.8, 4.0 | pump |
| Select and interlock margin of the lane at FREQ = 7.5 (%) | 47.9, 56.4 | 24.0, 40.1 | 62.7, 68.2 | lane |

The ring's fixed-code drift at ff and the spread of Kvco over the corners miss the plan (6% and 240 to 400 MHz/V). With the landed filter the crossover over all lock bands runs from about 0.68 MHz at ss to about 1.44 MHz at ff against the plan's 0.7 to 1.3 MHz, though in the bands that the model and the jitter bench lock in it stays within 0.82 to 1.20 MHz. Both stand in `signoff/pending`.

The loop filter is R = 10.8 kΩ (rppd), C1 = 59 pF and C2 = 3.7 pF (cap_cmim), and the pump current is vmid over an rppd matched to R, so Icp·R is about 0.32 V and follows the supply only. The band DAC's reference is filtered by 100 kΩ of rppd and 44 pF of cap_cmim (a corner near 36 kHz), which an NMOS bypasses while en is low so the band current settles with the bias. A dummy switch of half its width takes up the bypass's channel charge as en rises. The band units' gates leak about 7 nA through the resistor, so the filtered node sits about 0.7 mV below the reference, and once en rises it drifts there with a time constant of about 4.4 µs (about 0.2% of ring frequency at ff_1v26_m40c). The ring follows vctrl through its V-to-I with a lag of 5 to 13 ns over the corners (tuning_delay_ns, from a 10 mV vctrl step in the model and loop benches), which the model's ring and its crossover and margin figures include.

The loop bench times a short transistor run, prints its estimate of the whole run and runs the whole loop on transistors wherever that fits 30 CPU minutes (run_kind 1), which on the redesigned ring is every corner. The whole run lasts two R·C1 of the filter as netlisted, and at least 40 reference cycles, after a 1.24 ns phase error, with every step held at 50 ps. It starts where the loop's own ring side gives 400 MHz, and is compared with the real-number model started from the same band, C1 plate, vctrl and phase error (model_agreement). The lane bench runs the ring and one lane on transistors in one run from reset on a running ring, trimmed to 400 MHz under all four lanes' input buffers. The power bench runs the whole loop and one lane on transistors for one reference cycle, started in lock, with one supply a block. The logic bench closes `pll_ctrl` around the model with parameter sets at both ends of the measured ranges, and the model bench measures the blocks at its corner and runs lock, the 10 ms temperature ramps both ways and the lane sweep on the model.

CPU minutes of each bench in that run (`.ci/run` lists them with the wall time):

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 8.1 | 8.3 | 8.9 |
| lane | 21.1 | 18.5 | 25.4 |
| loop | 33.6 | 32.3 | 38.5 |
| model | 10.7 | 8.9 | 10.3 |
| jitter | 4.4 | 4.0 | 4.6 |
| pump | 5.5 | 4.9 | 6.4 |
| power | 10.7 | | |
| phase_steps, 20 samples | | 11.4 | |
| logic (no corner) | 1.5 | | |

The faults' reruns in patched copies come on top: the pump fault reruns the pump bench and the bias fault the model bench at every corner.

Running it
----------

The project needs:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`).
- Verilator 5 and Icarus Verilog 13 for the model and the logic, and Yosys with `read_slang` built in for `make lint`.
- Python 3 with the packages of `requirements.txt`, which the commands below install.

| Command | What it does |
|---|---|
| `make test` | unit tests, `make lint`, `make logic-unit`, and `signoff run signoff/saunter_tick.toml`, whole |
| `make ring`, `make lane`, `make loop`, `make model`, `make jitter`, `make pump` | that bench at tt_1v20_25c (`CORNER=ss_1v14_125c make lane` picks another corner); `make loop` and `make jitter` redraw their plots |
| `make power` | the power bench at tt_1v20_25c, where the row holds |
| `make model-build` | builds the real-number model alone |
| `make phase_steps` | the phase_steps bench at ss_1v14_125c over its 20 mismatch samples (`SAMPLES=0` gives the systematic steps) |
| `make lint`, `make logic-unit`, `make reset-test` | Verilator lint and Yosys synthesis of `pll_ctrl`, its unit testbenches in Icarus, and the reset test |
| `make layout`, `make layout-plot` | draws the vco into `build/gds/vco.gds` with the kit's PCells (run by `$PYTHON_EXE`, which has the klayout module), and redraws its plot |

`.ci/run` prints every bench's wall and CPU minutes after the sign-off run (`tools/bench_times.py`), then `signoff/pending`.

Layout
------

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: bias, pfd, charge_pump, loop_filter, vco, divider, lane, and `pll.spice`, which only wires them |
| `rtl/` | `pll_ctrl`: sequencer, band search, frequency counter, lock detector and registers, with its register map in `rtl/README.rst` and its unit testbenches |
| `model/` | the real-number model of every block, closed around `pll_ctrl` and run by Verilator (`model/README.rst`) |
| `noise/` | the noise budget: loop transfer functions, phase noise by source, impulse sensitivity and jitter integration |
| `benches/` | the benches that `signoff` runs, each with its ngspice deck templates in a folder of its name, the control window (`benches/window.toml`), and the block benches under `benches/blocks/` (`signoff sim benches/blocks/blocks.toml BENCH`) |
| `tick/` | the measurements and deck set-up that the benches share, with the lane's accumulator model |
| `layout/` | `vco.py`, which draws the vco cell: the ring in the interleaved order, the mirrors, band DAC, V-to-I, resistors, filter capacitor and enable inverters |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits of the specification and the pending list |
| `doc/` | the design review table, the design failures met so far, and the plots with their generators |

The tuning curves come from the ring bench at each corner in the whole CI run named above (three points a band; the seven-point slopes above are the bench's own). The lock transient is the loop bench's whole transistor run at tt_1v20_25c (`signoff sim`, commit 7fe21d5), with the model's step response from the same start beside it. The phase noise by source is the jitter bench's estimate at tt_1v20_25c (`signoff sim`, commit aca7840). All three are from the schematic. The last plot is the vco as `layout/vco.py` draws it (`make layout-plot`).

![Tuning curves](doc/plots/tuning.png)

![Lock transient](doc/plots/lock.png)

![Phase noise by source](doc/plots/phase_noise.png)

![Drawn vco](doc/plots/vco_layout.png)
