Design failures
===============

Each entry is a design that did not work when first simulated, with its cause and the fix that went in. The runs named are design runs made while the block was brought up, at the corner given, on the schematic with estimated wire loads.

Ring and bias
-------------

Latch starved with the inverters
   The cross-coupled latch first had its own starving devices carrying the same current as the main inverter, and the ring would not run below about 40 µA. Each stage now has one header and one footer shared by its four inverters.

Switching devices at twice the minimum length
   With every ring device at 0.26 µm the ring saturated at 354 MHz. The inverters are now at the minimum length and only the starving devices are long, for matching and flicker.

V-to-I input range
   Neither an NMOS-input nor a PMOS-input V-to-I covers 0.35 V to vdd − 0.30 V, because the lv PMOS needs about 0.45 V of gate drive. The V-to-I amplifier has a complementary input pair.

V-to-I zero offset
   With a V-to-I current of vctrl/R, band 0 could not reach 240 MHz/V. Taking the offset current from nring made the V-to-I current rise as the reference fell, and the fixed-code drift stayed at +7.3% at tt. A second rppd from vdd (xrlift) now sets the zero-current point at 0.22·vdd, which is flat with temperature, and the drift is at most 1.4% at every corner.

Kvco falling across the bands
   The ring's frequency is sublinear in its current, so Kvco fell by about 2.2 times from band 0 to band 15. The V-to-I gain is switched with the band bits (a base of 12 units and binary 1, 2, 4 and 8), which holds Kvco within 266 to 339 MHz/V at tt. At ss_1v14_125c the high bands still fall to 219 MHz/V because of supply headroom.

Vgs/R start-up
   The release device of the start-up kick was too weak, so the kick never let go. Once widened, the kick device was strong enough to hold a second operating point (vc at 0.15 V, nring at 0.81 V) in which the ring ran three to four times fast. The kick devices are now 0.3/8 µm (about 1 µA).

Constant-gm trend over temperature
   The plan assumed that a constant-gm current rises about 2.1 times from −40 to 125 °C. In simulation it fell 13% at 30 µA and rose 1.64 times at 8 µA, and the ring alone rises 8 to 16% at a fixed current. The weights of the constant-gm and Vgs/R shares were set from these simulations rather than from the plan's figure.

Enable override too weak
   Overrides of 2/4 µm could not stop the ring at band 15 with vctrl at the top of the window. Gating the band current with en instead kicked nring by 15% and released the overrides unequally. Each stage now has series supply switches, of which only stage 0's open while en is low, so the overrides always win. This costs about 6% of the top frequency. Overrides shrunk to 1/2 µm let the ring latch at band 13, so they stay larger.

Enable released too soon
   With en low for only 2 ns the ring latched again at ss in band 0, because the override had not flushed all eight stages. en must stay low for at least 10 ns, and the ring bench waits 10 ns.

Operating point at slow process and −40 °C
   The ring's operating point failed with "timestep too small" at that crossing. The bench now gives a .nodeset on the forced ring state.

Loop
----

Divider edge at reset release
   div2 and div16 rose about 0.43 ns after rst_b with no clock edge, at some ring frequencies. The loop bench took that edge as the first feedback edge and the loop slipped a cycle. The bench now releases reset before the ring runs and clears that edge with a reference edge, and the divider is mended at its cause (see Divider).

Detector start state
   A feedback clock that started high brought the kit flip-flop's operating point up with dn asserted, and vctrl fell from 0.59 to 0.43 V before the first reference edge. Feedback now starts low, and every run checks that up and dn are low before the first feedback edge.

Operating point with a preset vctrl
   With .ic on vctrl, ngspice fell back to a transient operating point that lost vctrl at ff (it started at 0.379 V) and then ran the ring at 1.16 GHz. At ss the whole loop's operating point failed even without .ic. The loop decks set rshunt=1e10 (10 GΩ on every node), and each run checks that it starts at the vctrl it was given.

Static phase offset
   In lock the up and dn pulses are about 530 and 630 ps wide, so the steady phase error is −85 to −129 ps at tt, and a first lock tolerance of ±50 ps failed. The tolerance is ±150 ps, under one phase step. The offset comes from the mismatch of the pump's bias currents (see Charge pump).

Fitted ring slightly fast
   The fitted oscillator of the settling run differs from the transistor ring by 0.3 to 0.6%, because the open-loop frequency depends on the time step. The ten-cycle transistor run's error therefore first grows before it turns, and the first correction criteria failed on runs that were correcting. The criterion now judges the direction of the push (vctrl below its start for three cycles and a longer feedback period) rather than the size of the error.

Whole-loop run time
   A whole-loop transient on transistors of 3 µs took 43 minutes of CPU at tt, 25 minutes at ss and about 54 minutes (scaled from 2 µs) at ff, against the 30 minutes a corner that the specification allows. A 245 ns trial had extrapolated to 33.6 minutes, 25% low. The loop bench uses the specification's two-run split at every corner.

Phase-frequency detector
------------------------

Reset delay spread too wide
   A reset delay made of kit gates varied 1.97 times between ss and ff, so no chain of gates fits the 150 to 250 ps window, and a first resistor and capacitor version still varied 1.7 times. The delay is now an rppd ramp into a ratioed inverter that trips high, which varies 1.57 times (155 ps at ff_1v26_m40c, 242 ps at ss_1v14_125c). The crossing of slow process with low supply and −40 °C still gives 260 ps, 10 ps over the window, and is not mended yet.

Timestep too small at a reference edge
   Three of about twenty transient runs of the detector with the pump stopped with "timestep too small" at the detector's reset nodes. The kit's two-finger nand2_2 had internal nodes that sat above vdd and below ground. It was replaced by nand2_1, and the transient benches that hold the detector set reltol=1e-4, with which the failing deck ran through.

Charge pump
-----------

Replica amplifier gain too low
   Two five-transistor amplifiers in parallel gave a gain of only 20 to 30, because the lv NMOS output conductance is about 10 µS at 30 µA even at L = 4 µm. Tracking error was ±12 mV at tt and 76 mV at the top of the window at ss. The amplifier is now a folded cascode with both input pairs, and a wider cascode-bias diode brought the ss error at the top of the window from 6 to 3.5 mV.

Down current rose with vctrl
   The plain NMOS sink gave 16% more current at 0.9 V than at 0.35 V. A cascode biased from a replica stack now holds the sink at the ncp diode's own drain voltage, and the down current is flat within 1%.

Charge error at the switch edges
   Switch gate signals crossing at mid-rail turned both switches of a pair off together, giving 1.3 to 2 fC of error each cycle and about 1 mV of ripple. The drivers are now skewed (strong pull-down on the up pair, strong pull-up on the down pair) and the output latch was removed. The error with matched bias is +0.02, +1.07 and −0.70 fC at tt, ss and ff. Dummy switches were tried, changed nothing and were removed.

Pump bias currents unequal
   The pcp diode carried 9.0%, 6.5% and 13.0% more than the ncp diode at tt, ss and ff, and the pump's block bench stopped at ff with 11.9% mismatch at the window centre. Each copy in the bias chain ran at a different drain voltage from its reference, and lv channel-length modulation is strong. The copies are now cascoded, and a full-size replica stack holds the NMOS copy's drain at the ncp diode's voltage. A replica stack scaled to a third by width had left pcp 1.8 to 2.2% high, because narrow devices don't scale with width. The two diode currents now agree within 0.25% at every corner.

Icp amplifier offset
   The amplifier that forces vmid across R_cp left its node 1.7 to 2.2% above vmid, because its NMOS mirror load sat 0.25 to 0.38 V below the output. It now has an NMOS input pair with a PMOS load at the pass device's current density, and the offset is at most 0.26%. A first version with a wider input pair rang on a 1 µA step, because the larger gate lowered the loop's second pole. The pair is 8 µm wide and the compensation capacitor 20/20 µm.

R_cp length
   R_cp was drawn 180 µm long at 2 µm (90 squares, 23.3 kΩ), so Icp was 27 µA at tt and Icp·R about 0.29 V. It is now 160 µm (20.8 kΩ), and the pump's block bench reads 30.0 µA at tt, 25.4 µA at ss and 35.6 µA at ff.

Divider
-------

Miscount after reset
   Releasing rst_b while a stage's clock was high acted as a clock edge, so fb came after 7 or 8 ring edges depending on the phase of the release. The reset now also holds each stage's internal nodes (x low, y high), and fb rises exactly 8 falling ph0 edges after release in every run.

Lane
----

Lane bench operating point
   The lane bench seeded its operating point with .nodeset lines from the ring's operating point and a 3 ns reset transient of the lane alone. At tt_1v20_25c dynamic gmin stepping failed and true gmin stepping was still running after 7 minutes, because the lane's latches, keepers and flops have several stable states. Skipping the operating point with uic was no cure: the bias and vctrl started from zero, and over the first 20 ns the ring ran near 960 MHz. The same voltages are now given as .ic without uic, which holds every node during the operating point, and dynamic gmin stepping converges.

Ring fast in the lane bench
   The lane bench first ran the ring at the preset band and vctrl that the ring bench finds, and its ring ran at 403.9 MHz at tt_1v20_25c and 402.3 MHz at ff_1v26_m40c, against the bench's own 0.2% check. The ring bench's runs cap the step at a fiftieth of a period and relax the truncation test, which reads the ring about 1% slow, while the lane run's finer steps do not. A ring alone with the lane run's step control gave 403.6 and 402.3 MHz at the same points. The bench now trims vctrl with such runs (secant steps to within 0.05%) before the lane run.

Model and loop benches
----------------------

Model's step response one ring cycle early
   The loop bench's first comparison of the model with the whole transistor run at tt_1v20_25c read a model_error_pct of 124%. The transistors' phase error went −1233, −1298, −1261 ps over the first three reference edges, and the model's −1233, −3769, −3317 ps. Started at a vctrl where its table gives exactly 400 MHz and with no phase error, the model's second feedback edge still came 2501 ps early, so the first divided interval of the model's step case is 15 ring cycles instead of 16. After that interval the two responses settle to the same vctrl (609.0 and 608.9 mV). The model's step case now starts the divider on exactly the given phase error, and with it the same transistor trace and parameter file give 3.6%, recomputed outside the bench. The mended step case puts the ring's first rise 2 ns after its start less the divider delay, so it refuses to start when that delay passes 2 ns, as at ss_1v14_125c (2.04 ns at 400 MHz).
