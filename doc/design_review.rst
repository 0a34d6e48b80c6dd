Design review
=============

The architecture was read against the specification before design work began, by reviewers who had no part in it and who worked by reading and hand calculation. Nine faults were shown (R1 to R9) and fixed in the plan. A second reading of the plan and the specification later gave four more cases (S1 to S4), which were taken into the first design. The table keeps each case, its severity, the fix and the run that covers it. Where the covering run belongs to a part that is not built yet, the case says so and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ring current came from a constant-gm reference, which rises about 2.1 times from −40 to 125 °C, so a band found cold runs near 800 MHz hot and the temperature ramp loses lock. Icp·R spanned 0.63 to 1.68 of nominal.
     - high
     - The bias sums a constant-gm share and a Vgs/R share into the ring current, weighted for a fixed-code drift of at most 6% at every corner. Icp is vmid over an rppd matched to the filter's R, so Icp·R tracks the supply only.
     - ring bench, drift_pct at every corner; model bench, ramp_band_changes, ramp_lol_flags and ramp_cycle_slips over the 10 ms ramps both ways at every corner.
   * - R2
     - A four-step search leaves the band up to one step plus one count low (6.8%), and with vmid at vdd/2 and Kvco down to 150 MHz/V a search at 125 °C followed by the drift needs vctrl beyond the window.
     - high
     - A fifth count keeps the nearer of two adjacent bands (error at most 3.8%), vmid sits at the window's centre, and Kvco is 240 to 400 MHz/V at every corner and band.
     - ring bench, kvco_min_mhz_per_v and kvco_max_mhz_per_v at every corner; make logic-unit (search_test) and the logic bench for the fifth count; model bench, ramp_vctrl_min and ramp_vctrl_max.
   * - R3
     - A replica amplifier with one input pair follows only half of the 0.35 to 0.84 V window, and an NMOS V-to-I is in weak inversion below about 0.45 V.
     - medium
     - The window is where the pump currents match within 10%, the amplifier tracks within 10 mV and the V-to-I is linear, at ss and ff. The amplifier has a complementary input pair.
     - pump bench at every corner: current_mismatch_pct, tracking_mv, the measured window and the own row pump_window.
   * - R4
     - A latch gate passes its mux output until that output falls. At the slow corner and FREQ = 10.5 the select reaches the mux while the output is high, the dip is too short for the latch and path A fires twice.
     - high
     - A path's gate closes on its own edge whatever its mux output level and reopens on the other path's edge through a latch transparent only while its mux output is low. The select is a registered one-hot and moves only while the gate is closed.
     - lane bench at FREQ 9.25, 10.5, 12.25 and 13.75 at every corner (rows misplaced_edges and runt_pulses); model bench, lane sweep of FREQ 7.5 to 15.999 in 1/16 steps (lane_misplaced_edges).
   * - R5
     - With kit cells at the slow Liberty corner the select path takes about 1.0 ns and the interlock loop up to 1.5 ns, against the 7Δ = 1.094 ns interval at FREQ = 7.5.
     - high
     - The select is decoded and registered one path cycle ahead. The toggle flops have their own lightly loaded gate and hand-sized cells, and other flops sit behind a buffer.
     - lane bench, row select_margin and the figure interlock_margin_pct at every corner.
   * - R6
     - With each path adding 2·FREQ to its own register and path B's offset set only in reset, FREQ 8 → 15.999 keeps the period at 2.50 ns and 12 → 8 settles at 5.0 ns.
     - high
     - One edge sequence acc(j+1) = acc(j) + FREQ. Path B's select is path A's register plus the FREQ in use, pipelined, and a new word applies from one edge on.
     - lane bench, changes 8 → 12 → 8 and 8 → 15.999 → 7.5 at every corner (rows lane_period and misplaced_edges).
   * - R7
     - A ring 20% fast ends the search at band 0 without counting it, and a ring that never starts leaves the sequencer waiting with neither locked nor cal_fail.
     - high
     - The fifth count also counts an end band, and cal_fail rises when an end band is still off target or a count reads zero for 32 reference cycles.
     - logic bench cases ring_too_fast, ring_too_slow and ring_dead (row logic_bench); search_test in make logic-unit. The planted logic fault (the end-band check on the wrong band) is caught by ring_too_fast.
   * - R8
     - With no quiet interval in a ring cycle, a cycle takes 160 to 256 time points, and six µs of closed loop would take 29 to 46 minutes a corner.
     - high
     - The loop run is a few µs after a phase step and prints its points per cycle and CPU time. Over 30 minutes a corner, the specification's two-run split applies.
     - loop bench, points_per_cycle and cpu_minutes at every corner; power bench, one reference cycle of the loop and a lane started in lock.
   * - R9
     - With Icp·R spread and Kvco up to 330 MHz/V, fc reached about 2.2 MHz and the margin fell to about 40° after the pump's sampling lag.
     - medium
     - Icp·R = 0.32 V tracks the supply only, and with Kvco of 240 to 400 MHz/V fc stays within 0.77 to 1.29 MHz with at least 52° of margin.
     - model bench, fc_mhz and phase_margin_deg at every corner, with the phase of the tuning path's lag (tuning_delay_ns, from a 10 mV vctrl step on the loop's ring side); loop bench, the comparison's fc and margin and the row model_agreement.
   * - S1
     - Lowering PHASE with delays only moves the lane 15 steps the long way round, so PHASE 1 → 0 at FREQ = 12 leaves the lane 16Δ off while every edge still lands on a selected tap.
     - high
     - The lane applies the signed difference of the PHASE words, one Δ per edge, advancing only on intervals of at least 8Δ and delaying only on intervals of at most 15Δ.
     - lane bench at every corner, PHASE steps 0 → 1 → 0 → 3 → 1 → 6 with the net shift of each checked (the project's row lane_phase_shift) and every edge held to the model by misplaced_edges. The tests of the lane model take PHASE 1 → 0 at FREQ = 12 and a forward step at FREQ = 15.999.
   * - S2
     - An edge that arrives one ring cycle late still lands on its selected tap, so misplaced_edges and lane_period can pass while the top lane rate fails.
     - high
     - misplaced_edges compares every edge with the absolute time of the accumulator's unwrapped sum, ring cycles included, within Δ/2.
     - lane bench and the tests of the lane measurement (a late edge one ring cycle off counts).
   * - S3
     - An even loop of 16 inverters has a latched DC state, the vco's en pin had no defined action and nothing drove it, so a supply ramp could leave the ring stopped.
     - high
     - en low forces stage 0's outputs to opposite levels and stops the ring. The sequencer raises en after the bias settles.
     - ring bench, start-up from the latched state at every corner (the project's row ring_startup), and its start-up run from pd falling with en held low, which prints the stage current's settling (bias_settle_us) against pll_ctrl's wait before en (enable_wait_us, 80 reference cycles) at every corner; lock_test in make logic-unit (en BIAS_CYCLES after pd, the ring stopped until then) and the logic bench's lock cases.
   * - S4
     - Each open mux gate adds its common node to the shared tap, so with four lanes on one tap the adjacent steps move about ±40 ps.
     - high
     - Every lane buffers each tap at its own input (lane_input) ahead of its muxes, so selection never loads the shared tap.
     - loop, ring, lane and phase_steps benches load every tap with four lanes' input buffers. `make phase-steps-lanes` (outside CI) runs the phase_steps ring at ss with lane 0 whole and its mux holding one tap: over the nominal models and mismatch samples 1 and 2 the tap steps moved by at most 0.56 ps against the bench's own run of the same sample (doc/phase_steps_lanes.rst).

Review of the first landing
---------------------------

The first landing (bias, pfd, charge_pump, loop_filter, vco and divider on transistors with the ring and loop benches) was read as at a design review, and its ring and loop benches were run at the three corners. A noise estimate (N1) and a mismatch check (M1) of its ring followed, and a later reading of the plan gave five more faults (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The loop bench went straight to the two-run split without estimating the whole transistor run, though the whole run fits 30 CPU minutes at some corners.
     - high
     - The loop bench times a short transistor run, prints its estimate of the whole run (whole_run_estimate_minutes) and runs the whole loop on transistors where the estimate fits 30 minutes, the split only where it doesn't, and prints which (run_kind).
     - loop bench, every corner. On the redesigned ring every corner's estimate fits 30 minutes, so every corner runs the whole loop.
   * - L2
     - The ss top band reached only 520 MHz at the window top, so an extracted ring at 0.8 of the schematic's speed misses ring_high, and the wire loads were optimistic.
     - high
     - Wire loads from the interleaved floorplan (stage nodes 16 fF for 90 µm, taps 7 fF, ps and ns 50 fF), and the ring sized for at least 600 MHz at ss at the window top while band 0 stays under 360 MHz at ff.
     - ring bench at every corner (f_high_mhz at ss); drawn_ring_high once the vco is drawn
   * - L3
     - Kvco fell to about 212 MHz/V at ss, the V-to-I's node sat 31 mV above vctrl at the window bottom, and three points a band hid both.
     - medium
     - Seven points across the window on the bands that can lock near 400 MHz, local slopes printed (kvco_min_mhz_per_v, kvco_max_mhz_per_v) with the V-to-I's tracking (vtoi_tracking_mv), and the V-to-I's input pair and load resized.
     - ring bench at every corner. The tracking is mended. The Kvco spread of the redesigned ring is still too wide to hold fc within 0.7 to 1.3 MHz at every corner (doc/failures.rst).
   * - L4
     - The hold figure compared vctrl with vmid, which the amplifier forces, so it could not fail, while the C1 plate lags by R·C1.
     - medium
     - The pump bench measures the C1 plate from each window end (plate_settle_us), and the sequencer holds for HOLD_CYCLES = 150 reference cycles from hold's rise, 6 µs against the 5.07 µs that the plate needs at ss.
     - pump bench at every corner; lock_test in make logic-unit; the logic bench's lock cases
   * - L5
     - The shortest up or dn pulse was 396 to 710 ps, about three times the plan, and the dead zone was checked at mid-supply only.
     - medium
     - The PFD's drivers were trimmed, which took 2 to 3% off the pulse: the kit flip-flop's reset-to-output sets the rest. The pump bench measures the pulse, the reset delay and the dead zone at both window ends in lock at every corner, and the jitter bench carries its own measured lock pulse into the pump noise. A faster hand-sized PFD is later work (P5).
     - pump bench and jitter bench at every corner; pfd block bench
   * - L6
     - The divider bench required 700 MHz while the ring reaches 815 MHz at ff at the window top.
     - low
     - The required frequency follows the ring's highest reachable one with 20% to spare (1200 MHz).
     - divider block bench at every corner
   * - L7
     - signoff/pending gave reasons that were no longer true.
     - medium
     - Every reason in signoff/pending was rewritten against the last whole sign-off run, with the best figure measured.
     - the closing read of signoff/pending against the run
   * - N1
     - Random jitter about 49 ps against 15 ps, almost all from the stage-current path (the bias reference, the mirror diodes, the V-to-I and the band DAC), because a µA-level reference is scaled about 100 times into the stages.
     - high
     - The band current's reference is filtered by 100 kΩ of rppd and 44 pF of cmim, bypassed while en is low (a triode pmos with a MOS capacitor carried about 10 nA of gate leakage and drifted the ring by up to 2% after en, see doc/failures.rst, Band filter drift), the band units and their reference are degenerated, the mirror diode is a whole header, and the V-to-I runs at twice the current with larger devices. The jitter bench estimates the loop's random jitter from simulated sensitivities and device noise at every corner.
     - jitter bench at every corner (rows random_jitter and random_jitter_stretch). The first estimate of the redesigned ring, 19.1 ps, carried a fault of the bench itself (doc/failures.rst, Kick offset read as impulse sensitivity).
   * - M1
     - With the kit's mismatch models at ss the steps at the taps spanned 133.5 to 180.7 ps over eight samples, from the stages and the tap buffers.
     - high
     - Switching and cross-coupled devices at six times their area, the tap buffer's first inverter at sixteen times, and the lane input buffer at 3/2 µm and 0.26 µm, each sized by area for its share of a 3.5 ps budget at a lane's mux input.
     - phase_steps bench, 20 samples at ss, at the taps and at one lane's mux inputs
   * - P1
     - Extraction scales Kvco with frequency, so a schematic sized to 240 MHz/V gives about 175 MHz/V on the drawn ring.
     - high
     - The ring is sized again from the measured extracted-to-schematic ratio once drawn, and fc, the margin and the ramp margin are held on the ring that CI simulates.
     - later, with the drawn vco
   * - P2
     - Stages placed in order make the wrap about seven pitches long, so one step is 180 to 190 ps in every sample.
     - high
     - Interleaved placement in the order 0, 7, 1, 6, 2, 5, 3, 4, and a systematic budget of 8 ps. In that order six links span two pitches and the links 3 to 4 and 7 to 0 span one, so every link line is drawn at the length of the longest.
     - phase_steps without mismatch (--samples 0) prints the systematic spread, 0.68 ps on the schematic over the bench's one measured cycle (0.20 ps over five cycles). layout/vco.py draws the order, and signoff's pex on a trial configuration of the vco alone (run by hand) gave every ring node 71.9 to 72.5 fF and every tap wire 32.3 to 32.5 fF of wiring. The steps of the extracted ring come with the drawn vco in the loop.
   * - P3
     - model_error_pct could come from the split's behavioural settling run or from a short run started in lock.
     - high
     - model_error_pct always comes from an all-transistor run of at least 2·R·C1 after the step.
     - loop bench, every corner
   * - P4
     - drawn_ring_high's top of the control window is set by the pump, which the drawn vco's configuration lacks, and a fixture current at its typical value overstates f_high by up to 10% at ss.
     - medium
     - The window lives in one parameter file (benches/window.toml) that the ring and pump benches read, and the pump bench checks it against the window it measures (own row pump_window). vco_alone's fixture, with the bias block's schematic, comes with the drawn vco.
     - pump bench at every corner now; vco_alone later
   * - P5
     - The kit flip-flops keep the PFD's shortest pulse near 0.4 to 0.7 ns.
     - medium
     - The measured pulse is carried into the spur and noise figures. A faster hand-sized PFD is later work.
     - pump bench and jitter bench

Review of the drawn vco
-----------------------

The logic, model and corners landing was read again as a design review, and the drawn vco was extracted in a scratch copy with its estimated wire loads removed and run in the ring and jitter benches (D1 to D7). A second reading of the repaired plan gave five more cases (V1 to V5). D4 and D5 were taken with the logic's flow and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The extracted vco latched when en rose. Its 1/2 µm enable inverters drove stage 0's supply switches, its overrides and about 430 fF of wiring, en_b fell long before en_on rose, and both outputs of stage 0 sat high until every stage held q equal to qb. It latched at ss in band 8 at vmid, where the band search starts, and in band 15 at the window top at every corner even with en driven through 1 Ω.
     - high
     - A small input inverter squares en, and two matched paths drive en_b (two more inverters, 16/32 µm last) and en_on (an always-on transmission gate and a 12/24 µm inverter) for their drawn load, with en_on 30 to 60 ps ahead, so stage 0 is never released with both outputs held high. The driver is drawn at the foot of the bias columns.
     - ring bench, ring_startup at every corner on the extracted vco: bands 0, 7, 8 and 15 at vmid and both window ends, en from a kit flop directly and through 5 kΩ, from the latched state and from the hold that en low leaves; vco_alone at every corner
   * - D2
     - Magic's flat netlist has 2065 MOS fingers against 245 schematic instances, so every bench that holds the vco would cost five to eight times more.
     - high
     - layout/merge_fingers.py merges fingers with the same nets, model, w, l and junction areas into one device by m (367 devices), and both configurations name the merged netlist as the extracted one. Merging by ng was not used, because it counts the width-edge capacitance once.
     - tests/test_merge_fingers.py, which holds the merged netlist to the flat one on one ring point within 0.1% in frequency and supply current, and fails on a missing or garbled netlist
   * - D3
     - Extracted, the ring runs at 0.87 to 0.96 of its schematic. At ss the lock bands move up by one, 400 MHz in the preset band sits 0.03 V under the window's top, and Kvco on the lock bands falls below the 240 MHz/V floor.
     - high
     - The V-to-I gain grows by seven units a band on a base of twelve (three on twenty-four before), so the slow corner, which locks three bands above the fast one, gets more of its tuning slope back while the typical corner's lock band keeps its 40 units. Every bench simulates the extracted vco.
     - ring, model, loop and jitter benches at every corner on the extracted vco
   * - D4
     - model_agreement compares the transistors with a model whose ring table comes from the loop bench's own ring-side deck, so the row measures a start-frequency offset as much as the step response.
     - medium
     - One ring table behind the model rows and the comparison, with the start-frequency offset printed.
     - loop and model benches at every corner: both build the lock band's points at the start vctrl and 30 mV each side and the pump's switching charge with tick/ring_side.py under one step control, the loop bench holds start_offset_ppm within 20 ppm, and the model bench prints ring_side_cpu_minutes and coarse_table_offset_ppm (whole .ci/run of f5a0e1f)
   * - D5
     - The divider's requirement predates the redesigned ring, and the divider bench is not in the sign-off configuration.
     - medium
     - The divider bench moves into the sign-off configuration with an own row at 1.2 times the ring's band 15 at vctrl = vdd.
     - divider bench at every corner, row divider_range: it measures the ring's band 15 at vctrl = vdd and searches the divider's highest dividing frequency up to three times that (whole .ci/run of e07d5ab)
   * - D6
     - phase_steps left the divider off ph0.
     - low
     - The phase_steps decks load ph0 with the divider as the loop does.
     - phase_steps at ss over 20 samples; its run without mismatch (make phase_steps) prints the systematic spread
   * - D7
     - CI took 52 minutes for the rows and 25 for the faults on 8 cores before the extracted vco was added.
     - medium
     - The merged netlist, the vco's configuration and the unit tests run beside the loop's sign-off, and half as many runs again as cores, because signoff started the benches in the order of the rows and the loop's came late. Once the locked rows put the loop's first (T2), one run a core.
     - .ci/run prints each bench's wall and CPU minutes and its own wall time. The whole run of commit 40601a8 took 76 minutes on 8 cores and 363 CPU minutes, that of e07d5ab 47 minutes and 217 CPU minutes, and that of f5a0e1f 45 minutes (rows 26, faults 18, unit tests beside them) and 217 CPU minutes, which stand in signoff/pending (ci-budget) against the aim of 200
   * - V1
     - Where the whole transistor loop run passes 30 minutes, the split made no model comparison.
     - high
     - The split serves for the lock rows, and model_error_pct comes from an all-transistor run after the phase step of 2·R·C1 where it fits, never under 24 reference cycles. The bench prints which it ran, and a missing comparison fails it.
     - loop bench at every corner
   * - V2
     - The model's ring table between points 80 mV apart can leave about 200 ppm at the start.
     - high
     - Taken with D4.
     - taken with the logic's flow
   * - V3
     - ring_startup driven by a kit flop alone can't fail on the first drawn vco.
     - high
     - The cases of D1, with the row shown to fail on the first drawn vco before the mend (11 of 24 cases latched at ss, 7 at tt).
     - ring bench
   * - V4
     - The ring bench probed a device of the schematic by name, which an extracted netlist renumbers.
     - high
     - The bias settling is read on the vco's supply current with en low.
     - ring bench
   * - V5
     - A layout fault whose build extracts fails at the extraction for any slip that lvs sees.
     - medium
     - The layout fault crosses the ring's links at stage 0 in place of the wrap, and its build only redraws the GDS.
     - the faults group of signoff/vco.toml, caught by lvs

Review of the drawn vco's landing
---------------------------------

The landing of the drawn vco was read as a design review, with a whole `.ci/run` of commit ed079e9 in a fresh clone (green, 83 minutes and 416 CPU minutes on 8 cores). It gave four cases (T1 to T4). A reading of the plan before the flow, the crossings and the datasheet gave five more (U1 to U5). T4 and U5 were taken with the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The loop bench chose between the whole run and the split from the CPU seconds of a probe run, so a busier machine could move a corner to the split and change which run a row comes from (23.6 and 26.6 minute estimates at ff on two machines, against 30).
     - medium
     - The choice is a count written in the bench: the whole run when it holds at most 48 reference cycles (two R·C1 and at least 40 cycles, 40 at every corner). The split stays, chosen only by that count, and the estimate is still printed.
     - loop bench at every corner, run_kind 1 (whole .ci/run of e07d5ab); tests/test_loop.py, where the choice runs with every clock stubbed to fail and a slow machine keeps the whole run
   * - T2
     - signoff starts benches in the order of the rows, and the loop's rows came late, so the longest bench started 30 minutes into the run.
     - medium
     - The locked rows begin with the loop's, then the lane's, the ring's and the flow's, and end with the phase-step samples and the logic.
     - .ci/run's bench times: the whole run of e07d5ab took 47 minutes on 8 cores, the loop's runs starting first
   * - T3
     - Supply pushing at the lock point reads a quarter to a half of Kvco 20 to 150 ns after a 20 mV step, with a sign that turns between corners, and 5 mV of ripple above the loop's bandwidth would move the ring's phase by about ±0.15 ns at ss and ff. No row covers it.
     - high
     - The ring bench prints supply_pushing_mhz_per_v at the lock point at every corner, with the settled figure and the ratio to Kvco there. The aim of at most a quarter of Kvco stands in signoff/pending until the ring's supply or its current sources are mended, which is the first design step after the specification is built.
     - ring bench at every corner (whole .ci/run of e07d5ab); the datasheet's supply pushing and ripple tables (release run of a50b7a5), with the ripple allowed from 0.1 to 10 MHz computed by noise/ripple.py (tests/test_ripple.py); signoff/pending, supply-pushing
   * - U1
     - T3's first pushing figures came from settled runs at ±20 mV, which put ss and ff outside 1.14 to 1.26 V and include the band reference's slow filter, which ripple above the loop's bandwidth never sees.
     - high
     - One-sided steps inside the supply range (up at ss, down at ff, both ways at tt), read 20 to 150 ns after the step, with the settled figure from two runs started settled beside it.
     - ring bench, supply_pushing_mhz_per_v and supply_pushing_settled_mhz_per_v; tests/test_ring.py
   * - U2
     - With the loop first, its runs share the cores from the start, and signoff still started half as many runs again as cores, so the loop's time limits met a heavier load than measured.
     - medium
     - One signoff run a core, the flow capped at two threads, and the whole transistor run's wall time printed against its 60-minute limit.
     - loop bench, whole_run_wall_minutes against whole_run_limit_minutes at every corner (whole .ci/run of e07d5ab)
   * - U3
     - A 9-bit saturating increment on div2 at about 525 MHz can't close at the slow Liberty corner, and a coarser count or a longer window would widen the search error or lengthen lock.
     - high
     - The counter keeps 128 counts in 16 reference cycles. Its div2 side is a 2-bit prescaler, a 3-bit middle part and a 4-bit upper part with carries through flops, read as one word two div2 edges after the window closes. div2 is constrained at 1.89 ns, half the ring's band 15 at vmid at ff.
     - flow bench, rows flow_violations, flow_setup_slack and flow_hold_slack; make logic-unit (counter_test, the exact count against a single counter); the logic bench
   * - U4
     - A crossing kept as a corner would run every locked row without its own corners there, about 140 CPU minutes and a fourth loop run, and the model bench's new ring table had no cost figure although the bias fault reruns that bench after the rows.
     - medium
     - The crossings are corners of a configuration outside signoff/ (benches/crossings/crossings.toml), run by `make crossings` outside CI. A crossing that a block misses is kept as the project's own row on its shortest bench, with one corner and an `at` point and its CPU cost, or listed in signoff/pending. The model bench prints its ring-side table's CPU minutes.
     - make crossings on commit 0de52bc (doc/crossings.rst, 161 CPU minutes); the misses found there stand in signoff/pending (crossing-startup, crossing-enable-wait, crossing-hold, crossing-loop-margin); model bench, ring_side_cpu_minutes at every corner (whole .ci/run of f5a0e1f)
   * - T4
     - doc/failures.rst held about 80 entries in 15,700 words and the README about 4,000, with bench mechanics, hand runs and intermediate figures beside the design failures.
     - low
     - doc/failures.rst holds 56 short notes (failing case, cause, fix and the run that shows it) in about 6,400 words, with the out-of-reach records of the two aims that have three attempts. Bench mechanics moved to the benches' docstrings and benches/README.rst. The README keeps what the IP is, its diagram, the results with their run, the commands and the folders, in about 1,300 words.
     - reading (word counts by wc -w)
   * - U5
     - A datasheet generated from CI's values alone gives minima and maxima over tt, ss and ff, which don't span the operating range.
     - medium
     - doc/datasheet.py takes each row's minimum and maximum over the sign-off corners and the crossings' table together and names the corner and run behind each extreme. Six rows take an extreme from a crossing alone (select_margin, lane_period, ring_low, band_overlap, reference_spur and ring_startup), and lock_time shares both of its extremes with crossings. ring_high's minimum stays at ss_1v14_125c, because the crossings read 641.6 MHz at ss_1v14_m40c, not the 585 MHz the reading expected.
     - tests/test_datasheet.py (extremes in both orders, each naming its run; the committed datasheet equal to the generator's output); doc/datasheet.rst from the release run of a50b7a5 and make crossings on 0de52bc
