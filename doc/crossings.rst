Crossings of the operating range
================================

The sign-off corners pair slow transistors with a hot die, the low supply and slow passives, and fast transistors with a cold die, the high supply and fast passives. The specification's ranges (1.14 to 1.26 V, −40 to 125 °C) also allow the crossings below, at which each block's shortest bench is run once, outside CI, before the corners count as closed.

=====================  ===========  ======  ===========  ==================
Crossing               Transistors  Supply  Temperature  Resistors and caps
=====================  ===========  ======  ===========  ==================
ss_1v14_m40c           ss           1.14 V  −40 °C       wcs
ff_1v14_125c           ff           1.14 V  125 °C       bcs
ff_1v26_m40c_rc_wcs    ff           1.26 V  −40 °C       wcs
ss_1v14_125c_rc_bcs    ss           1.14 V  125 °C       bcs
=====================  ===========  ======  ===========  ==================

The first is slow and cold, the second fast and hot at the low supply, and the last two set the passives against the transistors at the sign-off corners' supply and temperature. The design has no HBT, so the hbt corner follows the passives. Diodes follow the transistors, as signoff sets them.

Configuration
-------------

The crossings are corners of ``benches/crossings/crossings.toml``, which includes ``signoff/saunter_tick.toml``, so the benches, the cells, the extracted vco, the step control and every row are those of CI. They must never be added to ``signoff/saunter_tick.toml``, because every row without its own corners would then run at each of them (design review, U4). Supply and temperature alone could be set with ``signoff sim ... --at temp=-40`` on a sign-off corner, but the bench then runs under the sign-off corner's name, which its decks, its files and the lane bench's step cap read. Named corners keep the crossing's own name in every run.

``make crossings`` runs each bench once a crossing, five runs at a time, with one folder a run under ``build/crossings/CROSSING/BENCH`` and the log of ``signoff sim`` beside it:

=======  ====================================================================
Bench    Blocks and figures
=======  ====================================================================
ring     vco and bias: range, band overlap, lock bands, Kvco, start-up, drift, supply pushing
pump     pfd, charge_pump and loop_filter: window, dead zone, lock ripple, spur
divider  divider: highest dividing frequency against band 15 at vctrl = vdd
lane     lane on the ring: ticks, select margin, period, misplaced edges, runt pulses
model    the model's lock and 10 ms ramps on parameters measured at the crossing
loop     the whole loop on transistors and the model comparison
=======  ====================================================================

The loop runs at one crossing only, the one at which the model bench shows the least phase margin at lock or over the ramps. A model run that did not lock or whose ramp lost lock counts as the least. ``LOOP_CROSSING=NAME`` overrides the choice. A finished run is kept, so a second ``make crossings`` runs only what is missing. ``tools/crossings.py`` reads the runs and prints the tables of rows, figures and CPU time, and exits non-zero when a run failed or a row was missed.

Results
-------

Every figure below comes from ``make crossings`` on commit 0de52bc, made on 2026-12-22 from 22:40 to 23:23 UTC with five runs at a time on a machine shared with other work. In every bench the vco is the drawn one, extracted by Magic with its parallel fingers merged (``build/merged/vco.spice``), and the other blocks are schematics with junction areas and estimated wire loads, which is why signoff calls each row "met on the schematic". The model rows come from the real-number model on parameters that the model bench measured at the crossing. The tables were printed by ``python3 tools/crossings.py build/crossings``. That commit's model bench read its lock band from its own coarse rows and carried no pump switching charge. The model bench now builds the loop's ring-side points and the switching charge, and has not been run at the crossings since.

Every row was met at every crossing except ring_startup at ss_1v14_m40c. The whole loop ran at ff_1v14_125c, where the model bench showed the least margin (46.6°), and locked with a model error of 9.9%.

===================  =======  =================  ============  ============  ======
Crossing             Bench    Row                Value         Limit         Status
===================  =======  =================  ============  ============  ======
ff_1v14_125c         ring     ring_low           94.6314 MHz   at most 360   met
ff_1v14_125c         ring     ring_high          903.699 MHz   at least 440  met
ff_1v14_125c         ring     band_overlap       24.5211 MHz   at least 0    met
ff_1v14_125c         ring     ring_startup       1             at least 1    met
ff_1v14_125c         pump     reference_spur     -77.0326 dBc  at most -35   met
ff_1v14_125c         pump     pump_window        1             at least 1    met
ff_1v14_125c         divider  divider_range      3             at least 1.2  met
ff_1v14_125c         lane     select_margin      54.4794 %     at least 20   met
ff_1v14_125c         lane     misplaced_edges    0             at most 0     met
ff_1v14_125c         lane     runt_pulses        0             at most 0     met
ff_1v14_125c         lane     lane_period        0.315278 %    at most 2     met
ff_1v14_125c         lane     lane_ticks         1             at least 1    met
ff_1v14_125c         lane     lane_phase_shift   0             at most 0     met
ff_1v14_125c         model    lock_time          11.86 us      at most 15    met
ff_1v14_125c         model    ramp_band_changes  0             at most 0     met
ff_1v14_125c         model    ramp_loss_of_lock  0             at most 0     met
ff_1v14_125c         model    ramp_cycle_slips   0             at most 0     met
ff_1v14_125c         loop     lock_typical       1             at least 1    met
ff_1v14_125c         loop     lock_every_corner  1             at least 1    met
ff_1v14_125c         loop     model_agreement    9.87646 %     at most 20    met
ff_1v26_m40c_rc_wcs  ring     ring_low           77.9751 MHz   at most 360   met
ff_1v26_m40c_rc_wcs  ring     ring_high          1074.44 MHz   at least 440  met
ff_1v26_m40c_rc_wcs  ring     band_overlap       21.9418 MHz   at least 0    met
ff_1v26_m40c_rc_wcs  ring     ring_startup       1             at least 1    met
ff_1v26_m40c_rc_wcs  pump     reference_spur     -85.7946 dBc  at most -35   met
ff_1v26_m40c_rc_wcs  pump     pump_window        1             at least 1    met
ff_1v26_m40c_rc_wcs  divider  divider_range      3             at least 1.2  met
ff_1v26_m40c_rc_wcs  lane     select_margin      62.3588 %     at least 20   met
ff_1v26_m40c_rc_wcs  lane     misplaced_edges    0             at most 0     met
ff_1v26_m40c_rc_wcs  lane     runt_pulses        0             at most 0     met
ff_1v26_m40c_rc_wcs  lane     lane_period        0.359508 %    at most 2     met
ff_1v26_m40c_rc_wcs  lane     lane_ticks         1             at least 1    met
ff_1v26_m40c_rc_wcs  lane     lane_phase_shift   0             at most 0     met
ff_1v26_m40c_rc_wcs  model    lock_time          11.86 us      at most 15    met
ff_1v26_m40c_rc_wcs  model    ramp_band_changes  0             at most 0     met
ff_1v26_m40c_rc_wcs  model    ramp_loss_of_lock  0             at most 0     met
ff_1v26_m40c_rc_wcs  model    ramp_cycle_slips   0             at most 0     met
ss_1v14_125c_rc_bcs  ring     ring_low           88.5022 MHz   at most 360   met
ss_1v14_125c_rc_bcs  ring     ring_high          637.6 MHz     at least 440  met
ss_1v14_125c_rc_bcs  ring     band_overlap       18.5279 MHz   at least 0    met
ss_1v14_125c_rc_bcs  ring     ring_startup       1             at least 1    met
ss_1v14_125c_rc_bcs  pump     reference_spur     -73.6875 dBc  at most -35   met
ss_1v14_125c_rc_bcs  pump     pump_window        1             at least 1    met
ss_1v14_125c_rc_bcs  divider  divider_range      3             at least 1.2  met
ss_1v14_125c_rc_bcs  lane     select_margin      22.4699 %     at least 20   met
ss_1v14_125c_rc_bcs  lane     misplaced_edges    0             at most 0     met
ss_1v14_125c_rc_bcs  lane     runt_pulses        0             at most 0     met
ss_1v14_125c_rc_bcs  lane     lane_period        0.38422 %     at most 2     met
ss_1v14_125c_rc_bcs  lane     lane_ticks         1             at least 1    met
ss_1v14_125c_rc_bcs  lane     lane_phase_shift   0             at most 0     met
ss_1v14_125c_rc_bcs  model    lock_time          11.86 us      at most 15    met
ss_1v14_125c_rc_bcs  model    ramp_band_changes  0             at most 0     met
ss_1v14_125c_rc_bcs  model    ramp_loss_of_lock  0             at most 0     met
ss_1v14_125c_rc_bcs  model    ramp_cycle_slips   0             at most 0     met
ss_1v14_m40c         ring     ring_low           69.8504 MHz   at most 360   met
ss_1v14_m40c         ring     ring_high          641.557 MHz   at least 440  met
ss_1v14_m40c         ring     band_overlap       8.03595 MHz   at least 0    met
ss_1v14_m40c         ring     ring_startup       0             at least 1    missed
ss_1v14_m40c         pump     reference_spur     -82.524 dBc   at most -35   met
ss_1v14_m40c         pump     pump_window        1             at least 1    met
ss_1v14_m40c         divider  divider_range      3             at least 1.2  met
ss_1v14_m40c         lane     select_margin      20.9902 %     at least 20   met
ss_1v14_m40c         lane     misplaced_edges    0             at most 0     met
ss_1v14_m40c         lane     runt_pulses        0             at most 0     met
ss_1v14_m40c         lane     lane_period        0.579147 %    at most 2     met
ss_1v14_m40c         lane     lane_ticks         1             at least 1    met
ss_1v14_m40c         lane     lane_phase_shift   0             at most 0     met
ss_1v14_m40c         model    lock_time          11.02 us      at most 15    met
ss_1v14_m40c         model    ramp_band_changes  0             at most 0     met
ss_1v14_m40c         model    ramp_loss_of_lock  0             at most 0     met
ss_1v14_m40c         model    ramp_cycle_slips   0             at most 0     met
===================  =======  =================  ============  ============  ======

The project's own figures, printed beside the rows (ring bench for the bands, Kvco on the lock bands, supply pushing at the lock point and the fixed-code drift from −40 to 125 °C; model bench for lock, crossover and margin; loop bench for the model error):

===================  ===========  ==========  ==============  ==============  ==============  ========  =============  =======  =========  ================  ==============  ==============
Crossing             Preset band  Lock bands  Kvco, MHz/V     Pushing, MHz/V  Pushing / Kvco  Drift, %  Lock time, µs  fc, MHz  Margin, °  Ramp fc, MHz      Ramp margin, °  Model error, %
===================  ===========  ==========  ==============  ==============  ==============  ========  =============  =======  =========  ================  ==============  ==============
ff_1v14_125c         4            3 to 6      298.9 to 558.1  -218.7          0.4735          8.487     11.86          1.316    46.59      1.167 to 1.316    46.59           9.876
ff_1v26_m40c_rc_wcs  4            4 to 6      301.9 to 456.6  -156.6          0.4672          12.61     11.86          0.9909   53.08      0.9909 to 1.318   47.93
ss_1v14_125c_rc_bcs  5            4 to 6      182.2 to 365.6  168.6           0.5691          6.674     11.86          0.9072   51.07      0.7692 to 0.9078  51.06
ss_1v14_m40c         6            5 to 8      219.7 to 314.8  215.1           0.858           5.084     11.02          0.7911   55.19      0.6973 to 0.9006  54.11
===================  ===========  ==========  ==============  ==============  ==============  ========  =============  =======  =========  ================  ==============  ==============

Findings
--------

At ss_1v14_m40c the ring started within the check's 3 ns of en in all 24 cases, but in band 0 at the window's bottom it ran at 71.3 MHz in the start-up run against 69.85 MHz in the bench's tuning run, 2.1% apart against the check's 2%, so ring_startup read 0. The same crossing showed three timing figures beyond the sequencer's counts, although no row covers them: the band current settled 5.41 µs after pd fell against the 3.2 µs wait before en (enable_margin_us −2.21), the C1 plate took 8.59 µs in hold against the 6 µs hold, and the ring's supply pushing at the lock point was 0.86 of Kvco (215 MHz/V), against 0.56 at ss_1v14_125c. The band overlap fell to 8.0 MHz, the least of any corner or crossing, and select_margin to 21.0% against its floor of 20%.

At ff_1v14_125c Kvco on the lock bands reached 558 MHz/V, and the model's crossover reached 1.316 MHz with 46.6° of margin, against the plan's 50°. The transistor loop's comparison read 1.290 MHz and 46.8°. At ff_1v26_m40c_rc_wcs the crossover reached 1.318 MHz over the ramps with 47.9°, and at ss_1v14_m40c it fell to 0.697 MHz at the cold end of the ramp. The fixed-code drift read 12.6% at ff_1v26_m40c_rc_wcs and 8.5% at ff_1v14_125c against the plan's 6%, beside 10.2% at ff_1v26_m40c. These are recorded in the design failures, under Crossings of the operating range, and none is mended yet.

Benches at a crossing
---------------------

The benches take the process, supply and temperature from signoff's environment and the window's top from the supply, so they need no change at a crossing. The lane bench picks its step cap from the first word of the corner's name (ss, tt or ff), not from SIGNOFF_PROCESS, so every crossing's name begins with its transistor corner. A name that did not would fall back to the finest cap, 38 ps. The ring, model and pump benches print the corner's name in their deck titles and parameter files, and the ring bench keys its cached operating points on it within one run.

CPU time
--------

The CPU minutes of each whole ``signoff sim`` command, signoff's own steps and the ngspice runs included, as ``/usr/bin/time`` measured them:

===================  =======  =======  ========
Crossing             Bench    CPU min  Wall min
===================  =======  =======  ========
ff_1v14_125c         ring     9.4      9.5
ff_1v14_125c         pump     2.6      2.6
ff_1v14_125c         divider  4.1      4.1
ff_1v14_125c         lane     11.4     12.8
ff_1v14_125c         model    7.9      13.3
ff_1v14_125c         loop     16.2     17.7
ff_1v26_m40c_rc_wcs  ring     10.1     10.2
ff_1v26_m40c_rc_wcs  pump     3.2      3.2
ff_1v26_m40c_rc_wcs  divider  5.2      5.3
ff_1v26_m40c_rc_wcs  lane     13.2     14.7
ff_1v26_m40c_rc_wcs  model    7.8      13.1
ss_1v14_125c_rc_bcs  ring     8.9      9.0
ss_1v14_125c_rc_bcs  pump     2.5      2.6
ss_1v14_125c_rc_bcs  divider  4.2      4.2
ss_1v14_125c_rc_bcs  lane     9.8      11.8
ss_1v14_125c_rc_bcs  model    7.0      11.6
ss_1v14_m40c         ring     9.9      10.0
ss_1v14_m40c         pump     2.9      2.9
ss_1v14_m40c         divider  5.2      5.2
ss_1v14_m40c         lane     11.6     18.0
ss_1v14_m40c         model    7.6      12.7
all                           160.9
===================  =======  =======  ========
