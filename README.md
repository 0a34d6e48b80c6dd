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

The figures come from the extracted vco with the other blocks as schematics, or from the real-number model where the row says so. Each was printed by its bench in the release run below, `signoff run --release` of commit a50b7a5 made on 2026-12-23 in a fresh clone with an empty HOME, and the whole `.ci/run` of commit 5d1256c (fresh clone, empty HOME, 2026-12-23) printed the same values and was green, with both configurations SIGNOFF PASS, in 60 minutes on 8 cores. The jitter figures are estimates from simulated sensitivities and device noise.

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

The divider's search stops at three times the ring's band 15, so its ratio is a lower bound. The stretch row gates nothing. What is not met yet stands in `signoff/pending`, which CI prints. The project's own figures and the plots are in the datasheet, `doc/datasheet.rst`.

Release
-------

`signoff run --release` was run once on each configuration, in a fresh clone of commit a50b7a5 with an empty HOME, beside other work on the machine. Both ended SIGNOFF PASS: `signoff/saunter_tick.toml` with its 29 row items and 3 planted faults passed in 54 minutes, and `signoff/vco.toml` with drc, lvs, pex, its row and its fault in 1 minute. No row of the specification stands open, and no row carries out_of_reach records. What stays in `signoff/pending` is the plan's aims not met yet (ring-drift, kvco-spread, supply-pushing, ci-budget) and the crossings' findings (crossing-startup, where the own row ring_startup reads 0 at ss_1v14_m40c, crossing-enable-wait, crossing-hold, crossing-loop-margin). The records proposed for the two aims with three attempts are at the end of the design failures, `doc/failures.rst`.

Running it
----------

The project needs:

- `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
- Verilator 5, Icarus Verilog 13 and Yosys with `read_slang` built in.
- Python 3 with the packages of `requirements.txt`, the klayout module in `$PYTHON_EXE`, and OpenROAD-flow-scripts in `$FLOW_HOME`.

| Command | What it does |
|---|---|
| `make test` | `make extract`, then side by side the unit tests, `make lint`, `make logic-unit` and `signoff run` on both configurations |
| `make ring`, `make lane`, `make model`, `make pump`, `make divider` | that bench at tt_1v20_25c (`CORNER=ss_1v14_125c make lane` picks another corner) |
| `make loop`, `make jitter` | the same, with the bench's plot written under `build/plots/` |
| `make power` | the power bench at tt_1v20_25c only |
| `make phase_steps` | the phase_steps bench at ss_1v14_125c over its 20 mismatch samples, then without mismatch |
| `make crossings` | the benches at the crossings of the operating range, outside CI (`doc/crossings.rst`) |
| `make flow` | `pll_ctrl` through the kit's stock OpenROAD flow |
| `make plots RUN=DIR LABEL=TEXT` | redraws the committed plots from the `build/signoff` folder of a whole run, with LABEL naming the run in their titles |
| `make datasheet` | regenerates `doc/datasheet.rst` |
| `make lint`, `make logic-unit`, `make reset-test`, `make model-build` | Verilator lint and Yosys synthesis of `pll_ctrl`, its unit testbenches, the reset test, and the model alone |
| `make layout`, `make layout-plot` | draws the vco into `build/gds/vco.gds`, and redraws its plot |
| `make extract` | draws and extracts the vco and merges its parallel fingers into `build/merged/vco.spice` |
| `signoff run signoff/vco.toml` | drc, lvs and pex of the drawn vco, its row drawn_ring_high and its layout fault |

Folders
-------

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.spice`, which only wires them |
| `rtl/` | `pll_ctrl`, its unit testbenches and its register map (`rtl/README.rst`) |
| `model/` | the real-number model, run by Verilator (`model/README.rst`) |
| `noise/` | the noise budget behind the jitter estimate |
| `benches/` | the benches that `signoff` runs, with their decks (`benches/README.rst`) |
| `tick/` | measurements and deck set-up that the benches share |
| `layout/` | `vco.py`, which draws the vco, and `merge_fingers.py` |
| `flow/` | the OpenROAD flow configuration of `pll_ctrl` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | unit tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `tools/` | bench times and the crossings' tables |
| `doc/` | the datasheet and its generator (`datasheet.rst`, `datasheet.py`), the design review, the design failures, the crossings, and the plots with their generators |
