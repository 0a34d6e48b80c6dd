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

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads), because the ring is not drawn yet. Each was printed by the bench named in the whole `signoff run signoff/saunter_tick.toml` that `.ci/run` made on 2026-12-20 in a fresh clone of commit 6ed5a08, at the corners tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c. That run ended SIGNOFF OPEN: its spec check passed 12 of 27 items, and everything that failed stands in `signoff/pending`. The two plots at the end come from the same run.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| ring_low, lowest band 0 frequency in the window | ≤ 360 MHz | 125.2 | 116.6 | 152.4 | ring |
| ring_high, highest band 15 frequency in the window | ≥ 440 MHz | 659.3 | 519.7 | 815.2 | ring |
| band_overlap, least overlap of adjacent bands | ≥ 0 MHz | 118.4 | 92.6 | 143.1 | ring |
| ring_startup (own row), start from the latched state | 1 | 1 | 1 | 1 | ring |
| lock_typical, lock_every_corner, whole loop on transistors | 1 | 1 | 1 | 1 | loop |
| select_margin at FREQ = 7.5 | ≥ 20 % | 47.9 | 30.6 | 61.7 | lane |
| misplaced_edges across FREQ and PHASE changes | 0 | 0 | 0 | 0 | lane |
| runt_pulses | 0 | 0 | 0 | 0 | lane |
| lane_period at FREQ = 8 and 12 | ≤ 2 % | 0.24 | 0.41 | 0.21 | lane |
| lane_ticks (own row), taps 0, 12, 8, 4, 1, 13 after reset at FREQ = 12.25 | 1 | 1 | 1 | 1 | lane |
| lane_phase_shift (own row), PHASE changes off their net shift | 0 | 0 | 0 | 0 | lane |

The project's own figures, printed beside the rows:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Kvco over the window, every band (MHz/V) | 266 to 339 | 219 to 268 | 283 to 395 | ring |
| Fixed-code drift, −40 to 125 °C (%) | 0.54 | 0.77 | 1.36 | ring |
| Preset band for 400 MHz at vmid | 7 | 10 | 5 | ring |
| Ring and bias power at the preset band (mW) | 1.78, 0.52 | 1.55, 0.43 | 2.09, 0.63 | ring |
| Settling time after a 3 ns phase error, settling run (µs) | 1.04 | 1.56 | 1.08 | loop |
| Points per ring cycle, ten-cycle transistor run | 64.4 | 51.2 | 80.9 | loop |
| CPU minutes of the loop bench | 14.1 | 10.0 | 16.5 | loop |
| Interlock margin at FREQ = 7.5 (%) | 53.2 | 34.3 | 66.0 | lane |
| CPU minutes of the lane bench | 45.3 | 31.1 | 50.2 | lane |

Kvco falls to 219 MHz/V in the high bands at ss, under the plan's 240 MHz/V. The rows that are not met yet, and every part not built yet, are listed in `signoff/pending` with their reasons, and CI prints that list.

The loop filter was sized from the ring's measured gain. Its values are R = 10.8 kΩ (rppd), C1 = 59 pF and C2 = 3.7 pF (cap_cmim), and the pump current is vmid over an rppd matched to R, so Icp·R follows the supply only. The loop's crossover and phase margin below are calculated with `tick/loop.py` (pump sampling lag included) from the Kvco that the loop bench fits at the preset band, the pump currents of the charge pump's block bench, and the kit's R and C at that corner. They are calculations, not simulations.

| | tt | ss | ff |
|---|---|---|---|
| Kvco at the preset band (MHz/V) | 325.9 | 259.3 | 376.1 |
| Icp (µA) | 30.0 | 25.4 | 35.6 |
| Crossover fc (MHz) | 0.99 | 0.74 | 1.22 |
| Phase margin (°) | 55.5 | 57.1 | 53.9 |

The loop bench uses the specification's two-run split at every corner. A whole-loop transient on transistors of 3 µs took 43 CPU minutes at tt, 25 at ss and about 54 at ff, against the 30 minutes a corner that the specification allows. The settling run keeps the bias, pfd, pump and filter on transistors around an oscillator and divider fitted to the ring bench's tuning at that corner, and starts with a 3 ns phase error. The second run is ten reference cycles of the whole loop on transistors, every tap loaded by four lanes' input buffers, started near lock with a 1 ns phase error. It must show 16 ring edges between feedback edges and a correction of the right sign. locked is 1 only when both runs pass.

The lane bench runs the ring and one lane on transistors, the other three lanes' input buffers on every tap, and every input driven through a real source impedance. The ring runs open loop at the preset band, with vctrl trimmed first by short runs of the ring alone so that it runs at 400 MHz within 0.05% under the lane run's own step control. It goes through FREQ 12.25 at reset, then 8 → 12 → 8 → 15.999 → 7.5 → 9.25 → 10.5 → 13.75 with PHASE steps up and down. An edge counts as misplaced unless it lies within Δ/2 of the time that the accumulator model's unwrapped sum of FREQ and PHASE steps gives, ring cycles included. The first six edges after reset at FREQ = 12.25 must fire on taps 0, 12, 8, 4, 1, 13, and the net shift after each PHASE change must equal the change of the word. Both are the project's own rows (lane_ticks, lane_phase_shift).

Running it
----------

The project needs:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`).
- Python 3 with the packages of `requirements.txt`, which both commands below install.

Two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make loop` | runs the loop bench at tt_1v20_25c and writes the lock transient to `doc/plots/lock.png` |
| `make test` | runs the unit tests and `signoff run signoff/saunter_tick.toml`, whole |

`make ring` and `make lane` run those benches at tt_1v20_25c, and `CORNER=ss_1v14_125c make lane` picks another corner. The whole `.ci/run` took 192 CPU minutes and 51 minutes on 8 cores, most of it in the lane bench (31 to 50 CPU minutes a corner, over the 30 minutes that the plan gives one bench).

Layout
------

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block: bias, pfd, charge_pump, loop_filter, vco, divider, lane, and `pll.spice`, which only wires them |
| `benches/` | the ring, loop and lane benches that `signoff` runs, each with its ngspice deck templates in a folder of its name, and the block benches under `benches/blocks/` (`signoff sim benches/blocks/blocks.toml BENCH`) |
| `tick/` | the measurements and deck set-up that the benches share, with the lane's accumulator model |
| `tests/` | unit tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits of the specification and the pending list |
| `doc/` | the design review table, the design failures met so far, and the plots with their generators |

![Tuning curves](doc/plots/tuning.png)

![Lock transient](doc/plots/lock.png)
