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
     - ring bench, drift_pct at every corner. The ramp rows come with the model and stand in signoff/pending.
   * - R2
     - A four-step search leaves the band up to one step plus one count low (6.8%), and with vmid at vdd/2 and Kvco down to 150 MHz/V a search at 125 °C followed by the drift needs vctrl beyond the window.
     - high
     - A fifth count keeps the nearer of two adjacent bands (error at most 3.8%), vmid sits at the window's centre, and Kvco is 240 to 400 MHz/V at every corner and band.
     - ring bench, kvco_min and kvco_max at every corner. The search and ramp_vctrl_min/max come with the logic and the model (pending).
   * - R3
     - A replica amplifier with one input pair follows only half of the 0.35 to 0.84 V window, and an NMOS V-to-I is in weak inversion below about 0.45 V.
     - medium
     - The window is where the pump currents match within 10%, the amplifier tracks within 10 mV and the V-to-I is linear, at ss and ff. The amplifier has a complementary input pair.
     - the charge pump's block bench (a make target, not yet a signoff row). The pump bench with current_mismatch_pct and tracking_mv is pending.
   * - R4
     - A latch gate passes its mux output until that output falls. At the slow corner and FREQ = 10.5 the select reaches the mux while the output is high, the dip is too short for the latch and path A fires twice.
     - high
     - A path's gate closes on its own edge whatever its mux output level and reopens on the other path's edge through a latch transparent only while its mux output is low. The select is a registered one-hot and moves only while the gate is closed.
     - lane bench at FREQ 9.25, 10.5, 12.25 and 13.75 at every corner (rows misplaced_edges and runt_pulses). The model's lane sweep is pending.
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
     - logic bench cases (ring too fast, too slow, dead), pending with the logic.
   * - R8
     - With no quiet interval in a ring cycle, a cycle takes 160 to 256 time points, and six µs of closed loop would take 29 to 46 minutes a corner.
     - high
     - The loop run is a few µs after a phase step and prints its points per cycle and CPU time. Over 30 minutes a corner, the specification's two-run split applies.
     - loop bench, points_per_cycle and cpu_minutes at every corner.
   * - R9
     - With Icp·R spread and Kvco up to 330 MHz/V, fc reached about 2.2 MHz and the margin fell to about 40° after the pump's sampling lag.
     - medium
     - Icp·R = 0.32 V tracks the supply only, and with Kvco of 240 to 400 MHz/V fc stays within 0.77 to 1.29 MHz with at least 52° of margin.
     - loop filter derivation from the ring bench's Kvco. The model's fc and phase margin and the row model_agreement are pending.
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
     - ring bench, start-up from the latched state at every corner (the project's row ring_startup). The sequencer's en output comes with the logic (pending).
   * - S4
     - Each open mux gate adds its common node to the shared tap, so with four lanes on one tap the adjacent steps move about ±40 ps.
     - high
     - Every lane buffers each tap at its own input (lane_input) ahead of its muxes, so selection never loads the shared tap.
     - loop, ring and lane benches load every tap with four lane inputs. The phase_steps bench with all four lanes on one tap is pending with the drawn ring.
