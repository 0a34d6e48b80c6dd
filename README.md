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

Every figure below comes from the schematic (transistors with junction areas and wire loads estimated from the ring's interleaved floorplan), because the ring is not drawn yet, or from the real-number model where the row says so. The ring was redesigned for noise, matching and speed in this revision, so figures of the first ring are not repeated here. Unless a row names another run, a figure was printed by its bench in the whole `signoff run signoff/saunter_tick.toml` that `.ci/run` started on 2026-12-20 in a fresh clone of commit e8c749c, at the corners tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c. That run was stopped before its end, because the loop, lane and model benches had stopped on faults of the benches themselves (doc/failures.rst, "Sign-off run of the redesigned ring"). The benches it had not finished were then run alone with `signoff sim` after the mends, as each row says. The lane bench finished at tt (commit 6011546, 56.7 CPU minutes and 39 minutes of wall time in two parts). The loop bench locked at tt (commit f27ba58) but made no model comparison, and the model bench had not finished its runs on the redesigned ring when this was written, so those rows have no figure here and stand in `signoff/pending` or rest on the CI run of this commit. Every row that is not met, and every part not built yet, stands in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| ring_low, lowest band 0 frequency in the window | ≤ 360 MHz | 101.7 | 96.2 | 112.4 | ring |
| ring_high, highest band 15 frequency in the window | ≥ 440 MHz | 889.5 | 656.5 | 1147.5 | ring |
| band_overlap, least overlap of adjacent bands | ≥ 0 MHz | 95.2 | 69.5 | 113.5 | ring |
| ring_startup (own row), start from the latched state | 1 | 1 | 1 | 1 | ring (ff run alone, see below) |
| phase_step_min, shortest step over 20 mismatch samples | ≥ 136 ps | | 146.4 | | phase_steps |
| phase_step_max, longest step over 20 mismatch samples | ≤ 176 ps | | 167.7 | | phase_steps |
| reference_spur | ≤ −35 dBc | −79.2 | −77.5 | −80.4 | pump |
| pump_window (own row), window inside the pump's | 1 | 1 | 1 | 1 | pump |
| random_jitter (estimate, not met) | ≤ 15 ps | 19.1 | | | jitter, `signoff sim` at tt |
| lock_typical, whole loop on transistors (split at tt) | 1 | 1 | | | loop, `signoff sim` at tt |
| select_margin at FREQ = 7.5 | ≥ 20 % | 48.1 | | | lane, `signoff sim` at tt |
| misplaced_edges, runt_pulses | 0 | 0, 0 | | | lane, `signoff sim` at tt |
| lane_period at FREQ = 8 and 12 | ≤ 2 % | 0.30 | | | lane, `signoff sim` at tt |
| lane_ticks, lane_phase_shift (own rows) | 1, 0 | 1, 0 | | | lane, `signoff sim` at tt |
| logic_bench, failed checks around the model | 0 | 0 | | | logic (no corner) |
| reset_unknowns, outputs unknown after reset (Icarus) | 0 | 0 | | | logic (no corner) |

The ring bench at ff_1v26_m40c was run alone with `signoff sim` (commit 6011546, whose open-loop deck had a 1 TΩ node shunt that was taken out again later), because the whole run had stopped it at its time limit. The jitter figure is an estimate from simulated sensitivities and device noise.

The project's own figures, printed beside the rows:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Lock bands near 400 MHz | 3 to 5 | 4 to 7 | 2 to 5 | ring |
| Kvco on the lock bands, local slopes over 7 points (MHz/V) | 334 to 409 | 221 to 366 | 312 to 446 | ring |
| Fixed-code drift, −40 to 125 °C (%) | 5.0 | 5.8 | 11.6 | ring |
| V-to-I tracking, worst over the window (mV) | 11.3 | 10.8 | 22.5 | ring |
| Vco and bias power at 400 MHz (mW) | 9.01, 0.56 | 7.71, 0.45 | 10.94, 0.68 | ring |
| Stage-current phase noise at 1 MHz, free-running (dBc/Hz, estimate) | −98.3 | −99.0 | −98.8 | jitter |
| Phase step σ, pooled over 20 samples at ss: stages, tap buffers, lane input, at the mux (ps) | | 3.05, 1.56, 0.71, 3.74 | | phase_steps |
| Steps at one lane's mux inputs over 20 samples (ps) | | 145.9 to 166.9 | | phase_steps |
| Shortest PFD pulse in lock, reset delay (ps) | 515, 192 | 693, 238 | 393, 156 | pump |
| C1 plate settling to 5 mV in hold (µs) | 3.79 | 5.07 | 2.85 | pump |
| Pump current mismatch, replica tracking over the window (%, mV) | 4.4, 4.5 | 4.5, 5.6 | 4.8, 4.0 | pump |
| CPU minutes of the ring, pump bench | 24.9, 8.8 | 22.8, 6.8 | 28.4, 11.4 | ring, pump |

The ring's fixed-code drift at ff and the spread of Kvco over the corners miss the plan (6% and 240 to 400 MHz/V), and with the landed filter the loop's crossover runs from 0.68 MHz at ss to about 1.44 MHz at ff against the plan's 0.7 to 1.3 MHz, with at least 52° of margin. Both stand in `signoff/pending` with the CI budget, which the whole run exceeds.

The loop filter is R = 10.8 kΩ (rppd), C1 = 59 pF and C2 = 3.7 pF (cap_cmim), and the pump current is vmid over an rppd matched to R, so Icp·R is about 0.32 V and follows the supply only. The crossover and margin below are calculated with `tick/loop.py` (pump sampling lag included) from the ring bench's slopes on the lock bands. They are calculations, not simulations.

| | tt | ss | ff |
|---|---|---|---|
| Kvco on the lock bands (MHz/V) | 334 to 409 | 221 to 366 | 312 to 446 |
| Icp (µA) | 30.2 | 26.1 | 35.2 |
| Crossover fc (MHz) | 1.03 to 1.21 | 0.68 to 1.02 | about 1.02 to 1.44 |
| Phase margin (°) | 53.6 to 55.3 | 55.0 to 57.2 | at least about 52 |

The loop bench times a short transistor run, prints its estimate of the whole run and runs the whole loop on transistors wherever that fits 30 CPU minutes (run_kind 1), which it did at every corner on the first ring. On the redesigned ring its estimate at tt is 61.7 CPU minutes, so it takes the split there, and its settling run locked in a run by itself (commit f27ba58, `signoff sim` at tt). The same whole run, 40 reference cycles after a 1.25 ns phase error, is compared with the real-number model started from the same band, C1 plate, vctrl and phase error (model_agreement). The lane bench runs the ring and one lane on transistors in two parts that each start from reset on a running ring, with the other three lanes' input buffers on every tap. The logic bench closes `pll_ctrl` around the model with parameter sets at both ends of the measured ranges, and the model bench measures every block at its corner and runs lock, the 10 ms temperature ramps both ways and the lane sweep on the model.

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
| `make phase_steps` | the phase_steps bench at ss_1v14_125c over its 20 mismatch samples (`SAMPLES=0` gives the systematic steps) |
| `make lint`, `make logic-unit`, `make reset-test` | Verilator lint and Yosys synthesis of `pll_ctrl`, its unit testbenches in Icarus, and the reset test |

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
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits of the specification and the pending list |
| `doc/` | the design review table, the design failures met so far, and the plots with their generators |

The tuning curves come from the ring bench at each corner in the stopped whole run of commit e8c749c (three points a band; the seven-point slopes above are the bench's own). The lock transient is the loop bench's whole transistor run at ff_1v26_m40c on the first ring, with the model's step response beside it, and is not redrawn yet. The phase noise by source is the jitter bench's estimate at tt_1v20_25c on the redesigned ring (`signoff sim`).

![Tuning curves](doc/plots/tuning.png)

![Lock transient](doc/plots/lock.png)

![Phase noise by source](doc/plots/phase_noise.png)
