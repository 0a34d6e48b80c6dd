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

Model and logic bench
---------------------

Divider count off by one at start
   The first model's divider counted a change of the ring's cycle count that it saw at time zero, so the first fb came after 15 ring cycles and the step case began 2.5 ns off the phase error it was given. The divider now counts only the cycles that have passed since its last update, and the step trace starts within 1 ps of the given error.

Pump re-evaluation slowed a dead ring
   The pump re-evaluated a long pulse every 1 ns by a forked wait that was then disabled. Verilator's disable of a fork costs more the more forks have run, so the ring_dead case, where up stays high once the loop closes, took 178 s for 60 µs. A separate process now ticks every 1 ns only while current flows, and the case takes 0.3 s. The ring's edges wait on a few reusable timers for the same reason, and a 10 ms ramp takes 23 s.

Too-fast ring not too fast
   The logic bench's first too-fast ring was the ff ring at twice its speed. Band 0 then runs at 305 MHz at the bottom of the window, so the loop could lock on it, and the case passed on pll_ctrl's end-band check at vmid without showing a ring that can't lock. The set became the ff ring at three times its speed, whose band 0 was at 457 MHz at the window bottom, and on the redesigned ring (band 0 at 112.5 MHz at ff) it is four times its speed, 450 MHz.

Pfd outputs set late
   The model's pfd first set and cleared each output in one process, with a delayed assignment for the clear. Verilator then set up and dn only after the reset-to-output time as well, 0.32 ns late at tt, which a debug trace of the step case showed as a first phase error 18 ps short of the 3 ns asked for. The clear now reaches the flops through its own delayed signal, the outputs rise on their clock edges, and the first phase error of the step case is exact for errors of −15 to +3 ns.

Jitter
------

Random jitter of the first ring
   The jitter bench put the first ring (band 7, 400 MHz, schematic) at 48.1 ps rms from 10 kHz to 12.5 MHz at tt_1v20_25c, against 15 ps. Nearly all of it comes from the stage current, whose frequency noise is 77 Hz/√Hz at 1 MHz, so the free-running ring sits at −85.3 dBc/Hz there with a flicker corner near 520 kHz. The bias block's ring reference gives 37.0 ps, the stage mirror chain 24.0 ps, the V-to-I 17.0 ps and the band DAC 4.9 ps, because a reference of a few microamperes is scaled about a hundred times into the stages and carries its relative thermal and flicker noise into the frequency unchanged. The switching and starving devices give 6.6 ps, the filter resistor 2.3 ps, the pump 2.1 ps and the reference 0.4 ps. The same bench gives 56.2 ps at ss_1v14_125c, where the loop is slower (fc 0.73 MHz), and 40.2 ps at ff_1v26_m40c. The fix is in the ring and its bias: the static band current is filtered far below the loop bandwidth, and the mirror chain and V-to-I are designed for low relative current noise. The row stays pending until that ring is in the tree.

PFD pulses and pump bench
-------------------------

Faster release edges lengthened the pulse
   The shortest up or dn pulse at the pump's switches was 524 ps at tt_1v20_25c. Raising the detector's slow driver pull-ups from 0.5 to 1.5 µm made it 536 ps in the pfd block bench, because the pulse is taken where the two gate signals of a pair cross, and that crossing follows the flip-flop outputs, which the larger driver gates slowed. A one-cycle run with the flop outputs saved split the pulse at tt into 87 ps from flop output to nand output, 192 ps of reset delay and 250 to 270 ps from reset to the flop outputs. The drivers are now 1.2 µm and less with a smaller skew, and a 3 µm reset pull-down gives both reset pins a sharp fall. The pfd block bench reads 390, 515 and 694 ps at ff, tt and ss (396, 524 and 710 ps before), with the reset delay at 155, 191 and 238 ps. A nand2_2 in the reset path took another 10 to 25 ps off but was left out, because it had stopped earlier runs on a time step too small.

Pump charge at zero phase error
   The first pump bench run at tt_1v20_25c stopped in its search for the lock phase. The pump moves 2.7 fC net in a cycle at zero phase error, about 90 ps of pump current, most of it as the output switches turn off, so in lock fb leads ref by 94 ps at tt, 144 ps at ss and 59 ps at ff, far outside the ±20 ps that the bench had searched. The charge stays linear in the phase error, so the bench now moves fb by the net charge over the pump's measured gain and confirms the phase with the lock run (0.12 to 0.20 fC left a cycle). The spur from that lock is −79 dBc or lower at every corner, so the pump was left as it is.

Phase steps
-----------

Lane input buffer mismatch
   The first phase_steps run at ss_1v14_125c with the kit's mismatch models (sample 1) showed the lane's input buffer, 0.5/1 µm at 0.13 µm, adding 5.2 ps rms to the steps at its output, against the 1.5 ps that the matching budget gives it, with 82 ps from the tap. Its pull-down sets the firing edge, and at 0.065 µm² and minimum length both the threshold spread and the kit's 2 nm length spread act on it. Widening both devices three times at 0.13 µm gave 2.8 ps, because the length spread does not shrink with width. The buffer is now 3/2 µm at 0.26 µm: the larger nmos area and twice minimum length set the spread, and the weaker pmos lets the firing edge start early in the tap's rise. The same sample reads 1.50 ps and 45 ps from the tap. A 4/2 µm buffer at 0.35 µm read 1.30 ps but loaded the tap buffer enough to raise the step spread at the mux input, so it was not used.

Phase steps out of range on the schematic ring
   The phase_steps bench over its 20 samples at ss_1v14_125c read 120.6 to 186.2 ps at the taps, against 156 ± 20 ps, with one sample below 136 ps and five above 176 ps. Without mismatch the steps lie within 0.23 ps of each other. The stages give 4.9 ps rms a step, and 3.9 ps of it alternates in sign from step to step, which fits the rising edges of alternate stages running as two chains tied only by each stage's quarter-size cross-coupled pair. The tap buffers add 7.3 ps rms, and the lane input buffers 1.3 ps. The stages' coupling and the tap buffers are being sized for matching with the ring, so the rows stay pending.

Ring redesign for noise, matching and speed
-------------------------------------------

Band units starved by their degeneration
   The band units and the ring reference device were first given 9 kΩ of source degeneration, sized for a 22 µA reference. The reference ran at 41 µA, so 0.37 V dropped across each resistor and the units left saturation as ps fell, and the top band reached only 446 MHz at the window top at ss_1v14_125c. The resistors are now 5 kΩ (0.2 V at the reference current).

Operating point lost with the larger stages
   With the switching devices six times larger, the ring bench's operating point (en low, the latched state given by .nodeset) stopped converging at ss_1v14_125c in band 0 and band 10 at both window ends. Gmin and source stepping ended in NaN, with the same result with ideal resistors in place of the degeneration. A 1 µm override (and its 2 µm partner) holding stage 0 against six-times-larger devices was the cause. 2 µm still failed in band 0. At 4 µm every point of band 0, 5, 10 and 15 at both window ends converged at ss_1v14_125c and ff_1v26_m40c. Source resistors on the v-to-i's gain array also made the operating point marginal and were removed.

V-to-I off at the window bottom
   With the v-to-i current scaled up, x sat 45 mV (ss_1v14_125c) and 95 mV (ff_1v26_m40c) above vctrl at 0.35 V. The nmos pair is off there, and the pmos pair's source sat only one Vsg above vctrl, so gv could not rise far enough to shut the pass device. The pmos pair is now narrow and long (its source sits higher) and its nmos mirror load 4 µm long (less offset from unequal drain voltages). x then sits 6 to 11 mV above vctrl at ss_1v14_125c and 27 mV at ff_1v26_m40c in the `.noise` design runs, before the bench's own sweep.

Long nmos-pair load at the window top
   The nmos pair's pmos mirror load was also made 4 µm long. Its larger Vsg left the input device 20 mV of drain room at vctrl = 0.84 V at ss_1v14_125c, so x sat 86 mV above vctrl in band 0. The load is back at 1 µm.

Stage-current noise above budget after the first resizing
   The first resized ring gave −96.7 dBc/Hz at 1 MHz at tt_1v20_25c (band 7 at vmid), from `.noise` of the frozen current path with one header and one footer copy, weighted by a measured d(ln f)/d(ln I) of about 1. Counting one header's and one footer's own noise whole overstates it slightly. The v-to-i's pass device and mirror (thermal noise at a low overdrive) and its amplifier gave about half of it. The v-to-i current was doubled with half the gain-array ratio, and the amplifier's currents and widths doubled, which gave −98.5 dBc/Hz in band 4 at vmid (405 to 420 MHz) with the tuning path's −3 dB point at 43 MHz. The budget of −100 dBc/Hz is not met by this estimate.

Fixed-code drift after the resizing
   The resized ring ran 10.8% faster at 125 °C than at −40 °C at ss_1v14_125c and 5.1% at tt_1v20_25c (ring bench, preset band at vmid), against 6%. At a given stage current the larger ring runs about 16% faster hot than cold at both corners, and the ring current fell with temperature by only 6% (ss) and 14% (tt). The degenerated reference had lifted nring to 0.76 V at ss and −40 °C, which left the bias block's pmos copies 0.38 V of drain room against their diodes' 0.62 V, so the current stayed low when cold. Halving the constant-gm share gave 9.5% and 1.7% (design runs, band 5 and band 4 at vmid). Band units and their reference twice as wide with 3.3 kΩ of degeneration (nring lower) gave 6.9% and −2.1%. The constant-gm share is now a third of that. The ring bench then read +5.4% at ss_1v14_125c (374.4 to 395.2 MHz), −5.0% at tt_1v20_25c (411.0 to 390.9 MHz) and −11.6% at ff_1v26_m40c (393.0 to 350.0 MHz). The drift now differs by corner by 17%, which no weighting of the two shares removes, so ff_1v26_m40c misses the 6% budget. The cause of the corner spread is not found yet. The first landing, with a 0.37 V reference node and a smaller ring, read 0.5 to 1.4% at every corner.

Lane bench run time
-------------------

Operating point held node by node
   The lane run held about 2,450 nodes (the ring's operating point and the lane's reset state) with .ic through its operating point. Each iteration of that point cost about 2.3 s against 0.05 s in the transient, because ngspice rebuilds the matrix row of every held node at every load, and the point needed dynamic gmin stepping (187 iterations), so it took 7.3 of the 45 CPU minutes at tt_1v20_25c. The ring now starts running from the last trim run's end and only its 150 nodes are held. The lane's reset state is a nodeset, which converges in 58 iterations without gmin stepping (about 1.5 minutes). No latch or flop came out in another state than the reset run left it in, and only two cell-internal nodes moved by more than 0.5 V.

Running ring started with uic
   Starting the running ring with uic and .ic on every node, to skip the operating point, failed. Under uic ngspice did not start those nodes at their .ic values: in a ring-alone run at tt_1v20_25c vctrl started at −0.05 V and the band bits at −0.2 V, and the ring ran at 960 MHz. The operating point stays.

Model and loop benches
----------------------

Model's step response one ring cycle early
   The loop bench's first comparison of the model with the whole transistor run at tt_1v20_25c read a model_error_pct of 124%. The transistors' phase error went −1233, −1298, −1261 ps over the first three reference edges, and the model's −1233, −3769, −3317 ps. Started at a vctrl where its table gives exactly 400 MHz and with no phase error, the model's second feedback edge still came 2501 ps early, so the first divided interval of the model's step case is 15 ring cycles instead of 16. After that interval the two responses settle to the same vctrl (609.0 and 608.9 mV). The model's step case now starts the divider on exactly the given phase error, and with it the same transistor trace and parameter file give 3.6%, recomputed outside the bench. The mended step case puts the ring's first rise 2 ns after its start less the divider delay, so it refuses to start when that delay passes 2 ns, as at ss_1v14_125c (2.04 ns at 400 MHz).

Random jitter of the redesigned ring (first attempt)
   The redesigned ring (band current filtered and degenerated, whole-header mirror diode, V-to-I at twice the current) brings the stage current's phase noise from −85.3 to −98.3 dBc/Hz at 1 MHz at tt_1v20_25c, and the jitter bench's estimate from 48.1 to 19.1 ps, against 15 ps. The stage current now gives 10.4 ps (V-to-I 7.8, mirror chain 6.2, band DAC 2.8, bias reference 1.1) and the switching devices 15.7 ps, up from 6.6 ps on the first ring. Why the switching share rose has not been analysed yet. This is the first recorded attempt at the row; the next one goes to the switching devices and the V-to-I.

Jitter bench with the band filter bypassed
   The jitter bench first held the redesigned ring still with en low for its `.noise` run, and read −87.4 dBc/Hz at 1 MHz at tt_1v20_25c. With en low the band filter's bypass switch is on, so the run measured the band reference unfiltered, which the ring never sees while it runs. The held run now keeps en high, so its operating point is the ring's latched dc state with the bypass off, and a hand run of the same deck read 17.3 Hz/√Hz of frequency noise at 1 MHz (about −98 dBc/Hz) against 60.6 Hz/√Hz with en low.

Tuning lag read on the time grid
   When the model bench took its lock band's ring-side points, its tuning lag at tt_1v20_25c moved from 8.16 to 10.07 ns for 0.8 mV of vctrl (0.6516 and 0.6524 V in band 4). The lag came from a 10 mV step under a 50 ps step cap, exactly fifty steps a 400 MHz cycle, where the ring's edges keep their place between time points and a few ps of edge error move the lag by nanoseconds. Under the ring side's 49.62 ps cap the same two points read 8.96 and 8.54 ns (hand runs of the bench's deck from the run folder). The model bench now takes the lag under that cap, as the loop bench does, and read 8.54, 12.52 and 6.68 ns at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c (`signoff sim` of the model bench at each corner on commit 1b44ca0).

Sign-off run of the redesigned ring
-----------------------------------

Singular matrix warnings taken as failures
   The first whole sign-off run on the redesigned ring stopped the lane bench at tt_1v20_25c and ff_1v26_m40c in its trim runs, and the loop bench at tt_1v20_25c and ss_1v14_125c in its first run. ngspice had warned of a singular matrix at a transistor's noise node, and dynamic gmin stepping then found the operating point, but the runner took any line with "singular matrix" as fatal. Only an unwarned singular matrix, a failed source stepping or an aborted run now stop a run.

Ring operating point at -40 C (not mended)
   The model bench stopped at ss_1v14_125c because the ring's open-loop run in band 0 at the window bottom, at −40 °C on the slow models, found no operating point: dynamic and true gmin stepping and source stepping all failed. Two attempts with a shunt from every node to ground (`rshunt`) were run with the model bench at ss_1v14_125c. With 1 TΩ band 0 converged but band 1 at 0.595 V failed every stepping method. With 1 GΩ band 1 converged in a hand run, and band 0 at 0.35 V failed in the bench. The shunt was taken out again, because the ring, pump and phase_steps benches had run without it at every corner. The cause is not found yet, so the model rows stay pending at the slow corner.

Benches stopped by their time limits
   In the same run the ring bench at ff_1v26_m40c and the jitter bench at every corner ran past their limits of 30 and 15 minutes, because the redesigned ring is larger and eight benches shared the machine. The limits now allow for a loaded machine.

CI run time of the redesigned ring
----------------------------------

CI stopped at its time limit
   The CI run of the commit that landed the redesigned ring did not finish within its 120 minutes. Its benches needed well over 500 CPU minutes (ring 23 to 28, lane 57 at tt_1v20_25c, loop 31 to 44, model about 45 and jitter 15 CPU minutes a corner, phase_steps 52 over its 20 samples), against 200 for the whole run. A ring open-loop point cost about 20 s. Of that, its operating point took 4 s of dynamic gmin stepping (1,507 iterations), and its transient took 891 time points, 213 of them rejected, at 4.4 iterations a point.

   Every ring run now starts from `.nodeset` values for every node, taken from one operating point at the corner's temperature in band 8 at mid-window (4 to 7 iterations in place of 1,507). A run at another temperature starts from that point too. Every simulation now runs at `reltol=3e-3`, set once in the sign-off configuration, which halves a ring transient (472 points with none rejected) and moves the frequency by about −0.25%. The ring bench measures 3 cycles after 1 skipped edge instead of 5 after 2, which moves the frequency by under 0.1%. The ring bench then took 7.4, 8.7 and 8.5 CPU minutes at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c (signoff sim on commit 2c914a1), with every ring row met. The figures were f_low 102.3 / 96.2 / 113.7 MHz, f_high 886.9 / 653.6 / 1141.5 MHz, overlap 93.8 / 68.3 / 111.6 MHz, and drift 4.5 / 5.4 / 10.9%.

Ring operating point at -40 C (mended)
   The operating point at −40 °C on the slow models, which failed every stepping method (see above), converged in 7 iterations from the nodesets of a 25 °C point and, with gmin stepping, from those of the 125 °C point, in hand runs of the model bench's failing band-0 deck at 0.35 V. In the model bench itself the −40 °C start point, taken in band 8 at mid-window from the 125 °C point, needed source stepping (see the model bench's note below), and every band then ran.

Jitter bench
------------

Kick offset read as impulse sensitivity
   The jitter bench estimated 19.1 ps at tt_1v20_25c, and 15.7 ps of it came from the switching devices, which read −95.1 dBc/Hz at 1 MHz free-running. A hand estimate of the ring's thermal phase noise from its node charge, stage current and impulse sensitivity gives about −109 dBc/Hz. The kick run's fit had taken an offset that does not follow the charge for the effect of every kick. Each corner of the PWL kick source restarts the integration, and the fit's first edges lay in the ring's start-up, where the period still grows by 18 ps over five cycles. A kick run with kicks of 1e-20 C at 100 steps a cycle read 2.7 to 3.4 ps a kick, and the same run with 2 fC kicks read the same within 0.9 ps. At 200 steps a cycle with 1 fC kicks the offset made the sensitivity mostly one-signed (mean over rms 0.72) with an rms of 2.1 rad/pC, against 0.45 rad/pC from paired kicks. Kicks now come in pairs of opposite charge at one phase, and the sensitivity is the difference of a pair's delays, so the offset cancels. The fit starts 2.5 cycles before the first kick, which comes 8 cycles after en. A unit test with an offset of 0.6 ps a kick recovers the sensitivity from the pairs and shows the unpaired reading taken by the offset. With the mend the switching devices read −109.4 dBc/Hz (thermal) and −116.9 dBc/Hz (flicker) at 1 MHz free-running, and the bench reads 10.9 ps at tt_1v20_25c, 3.0 ps of it from the switching devices (`signoff sim`, commit aca7840).

Kicks a cycle apart with half a cycle of settling
   To save time the kicks were set one cycle apart, with rising and falling edges fitted and the edges within half a cycle of a kick left out. At ff_1v26_m40c the fit found a kick with no settled edge before the next one, because ph0 is high for 0.507 of a cycle, so half a cycle after some kicks no edge comes before the next kick. Edges are now left out for 0.3 of a cycle. On a run with kicks three cycles apart at tt_1v20_25c, leaving out 0.3 or 1.0 cycles of both edges gave the same sensitivity within 0.07 rad/pC at every phase, and an rms within 2% of the reading from rising edges alone with 1.5 cycles left out.

Pump run ended at a clock edge
   With the pump run's step cap raised from 10 to 20 ps, its transient stopped at its last time point with a time step too small, because the run ended exactly on a clock edge of the pulse source. The run now stops a quarter of a clock period before that edge.

Model bench run time
--------------------

Ring tables at three temperatures
   The model bench measured every band at three points at the corner's temperature and at both ends of the range, and seven points on every band that reached 400 MHz at any of them, which took most of about 45 CPU minutes a corner. Its runs read far less: the band search counts five bands at vmid, the lock and lane cases run in the band it keeps, and a ramp carries the band kept at its start across the range. The bench now follows the search trial by trial at each temperature on the bands it counts (three points each), measures the bands it can end on at every temperature, and adds seven points only on the band kept at the corner's temperature. A count within 2% of the target, or a choice between two bands closer than that, is followed both ways, and the model refuses a query of a band the table lacks. The bench read 28 points at ss_1v14_125c and 46 at tt_1v20_25c.

Start point at -40 C on the slow corner
   In every model bench run at ss_1v14_125c the ring's −40 °C start point, taken from the nodesets of the 125 °C point, failed dynamic and true gmin stepping and converged by source stepping, after which every band ran at −40 °C. At tt_1v20_25c and ff_1v26_m40c the start points at the other temperatures converged directly from the nodesets, and only the corner's own point, from the latched state, needed dynamic gmin stepping. The bench ran to its end at all three corners.

Lane released too soon after power-up
   The lane run of the model bench was shortened by moving the reset request from 3 to 2 ns, which released the lane 1.8 ns after the taps started from the all-zero state. At ss_1v14_125c its second edge then came a whole ring cycle late (rise at 4.53 ns, fall at 6.98 ns instead of about 5.7 ns) and the bench stopped on too few edges. With the request at 3 ns the edges come 1.17 ns apart from the first one, so the request stays there, and the run now ends after three edges of FREQ 7.5 instead of eight. Its select and interlock delays at ss_1v14_125c were the same to 1 ps as with eight edges (1.231 and 0.670 ns), and the run ends at 11.5 ns instead of 17.4 ns (4.5 CPU minutes with eight edges).

Ramp held on an extrapolated ring
   With the bias block's constant-gm share planted 36 times too large, the ring's drift from −40 to 125 °C at ss_1v14_125c grew from 5.7% to 15.5% (band 5 at vmid) and the band kept at one end could not reach 400 MHz inside the control window at the other. The model's ramps still held lock, with vctrl from 0.285 to 0.910 V against the window's 0.35 to 0.84 V, because the model extended every band and the pump by one table step beyond the measured points. A band now holds its end frequency beyond them, so such a ramp loses lock (at 100.8 °C rising and −13.9 °C falling). The search that the sequencer then starts runs at the ramp's temperature, where the bench measures only the bands that its own runs read, so a ramp now ends 200 ns after its first loss-of-lock flag. The clean parameter files of all three corners give the same figures as before. An earlier plant with the share 8 times too large (4 µm wide) raised the drift to 10.2% only, and the ramps held lock inside the window.

Loop bench's whole run on the redesigned ring
---------------------------------------------

Whole run past its budget
   The loop bench estimated its whole transistor run at 61.7 CPU minutes at tt_1v20_25c, because its ten-cycle transistor run took 14.4 minutes at 145 points a ring cycle, so it took the split and made no model comparison. With reltol at 3e-3 and the error-limited step, a hand run of the bench's 94 ns probe at tt_1v20_25c took 85 s at 70 points a cycle. The loop decks now set trtol=20, so every step is held at the 50 ps cap (fifty steps a cycle at 400 MHz, as in the ring bench), and the same probe took 52 s at 55 points a cycle. The run also lasts two R·C1 of the filter as netlisted (32 reference cycles at tt instead of 40), and starts from nodesets of one operating point of the loop deck. The whole run then took 13.0, 17.4 and 12.6 CPU minutes at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c (32, 40 and 26 reference cycles) and the bench 30.0, 35.3 and 32.7, of which the model's block runs took 12.7, 13.2 and 13.8.

Whole run started off frequency
   The first whole run at tt_1v20_25c under that step control did not lock (`signoff sim`, locked 0). The phase error went from −1239 ps to +442 ps at the eleventh reference edge and was still at +98 ps at the last, and the last ten edges averaged 153 ps against the tolerance of ±150 ps. The run had started at the ring bench's preset (0.5867 V), but the loop's ring side gives 400 MHz only at 0.5886 V and the loop settled at 0.5902 V, so the phase step carried a frequency error of about 0.3%, whose tail decays with R·C1. The run now starts where the loop's own ring, bias and divider deck gives 400 MHz under the same step control, and at tt_1v20_25c it locked with a peak of +238 ps, settled in 0.84 µs and ended at +103 ps. The model's error was 9.9% in the first run and 13.7% in the second.

Whole run at the fast corner not settled
   The whole run at ff_1v26_m40c did not lock (`signoff sim`, locked 0). From −1240 ps the phase error reached +322 ps at the twelfth reference edge and was still +166 ps at the last of its 26 cycles (two R·C1 at the fast corner), and the last ten edges averaged 212 ps. The run started at 0.6811 V, where the loop's ring side gives 400 MHz, but the loop settled near 0.6836 V. Over 100 ns windows of the same run the ring ran at 400.1 MHz with a cycle mean of 0.6833 V on vctrl, about 0.25% slower than the ring-side deck at that vctrl, while at tt_1v20_25c a probe with no pump pulse yet ran the ring 0.1% faster than the ring-side deck at the same vctrl. The ring is therefore slower once the pump pulses every reference cycle, and the phase step carries that frequency error into a tail of R·C1. The model, whose ring comes from the ring-side deck, settled at its start and ended at +52 ps, so the same run read a model error of 28.8%. The cause in the circuit is not found yet.

   The whole run now lasts at least 40 reference cycles, as it did on the first ring. From the decay of that tail (about 21 reference cycles, +322 ps to +166 ps) the last ten edges of 40 cycles should average about 110 ps, under the tolerance. This takes the tail out of the lock decision but not out of the circuit, so the model's error at the fast corner stays (see signoff/pending).

Lane bench within the CPU budget
--------------------------------

Reset released before the pipeline was clocked
   The lane bench's first one-part run asked for the release at 1 ns, and rst_b rose at 1.59 ns at tt_1v20_25c and at 2.16 ns at ss_1v14_125c, less than a ring cycle after the start. The lane starts from a reset state solved with its taps held still, and in reset the ring clocks its pipeline, so the first edges fired on the wrong taps (first taps 0, 0, 0, 12, 9, 5 against 0, 12, 8, 4, 1, 13) and 135 edges were misplaced. The request is back at 3 ns, which gives the pipeline at least one ring cycle before the release.

Period and phase-shift checks with no edge to judge
   In the same run lane_period read 0% and lane_phase_shift 0 errors, because with every edge after the first misplaced no pair of edges could be judged: a FREQ with no judged period kept an error of zero, and each PHASE change was judged at edge 0, before its word applied. A FREQ with no judged period now stops the bench, and a PHASE change judged before its word applies counts as an error.

Loop bench's ring points without an operating point at ff
   In the whole CI run of commit 262ec31 the loop bench stopped at ff_1v26_m40c: its ring-side runs at 0.647 and 0.707 V found no operating point (gmin and source stepping failed), while 0.377, 0.677 and 0.977 V converged. That run's preset vctrl was 0.677 V against 0.676 V in the run before it, because the preset now guesses each run's frequency from the band. The ring-side deck now starts from nodesets of its own operating point at the middle vctrl, and in a hand run of the failing deck both points then converged with no stepping.

Whole run at the fast corner, 40 cycles (second attempt, mended by the band filter below)
   In the whole CI run of commit a60b9e3 the whole run at ff_1v26_m40c lasted 40 reference cycles and still read locked 0. The phase error rose from −1240 ps to +298 ps at the fourteenth edge and fell to 161, 146, 137, 132, 133, 133, 130, 132, 134 and 133 ps over the last ten, against the tolerance of ±150 ps. The tail has flattened into a static offset of about +133 ps, so a longer run alone would pass only by its last edges. At tt_1v20_25c and ss_1v14_125c the same run ended at +88 and +38 ps. The offset at ff is not explained yet. The pump bench's own lock run reads −56 ps there, with the opposite sign, so the in-loop frequency offset of the ring (see above) is the first suspect. The model's error in the same run was 36.3% (16.0% at tt_1v20_25c and 8.4% at ss_1v14_125c).


Band filter drift
-----------------

Gate leakage through the band reference filter
   The ring's band current is taken from a filtered copy of the bias block's reference (nring_f). The filter was a PMOS in triode of about 0.7 MΩ with a 6 pF MOS capacitor, bypassed while en is low. At ff_1v26_m40c the operating point with en high put nring_f 7.8 mV below nring, because about 10 nA of gate leakage (3.4 nA from the MOS capacitor, the rest from the band units' gates) flows through the resistor. Every bench starts with en low, so the filter starts at nring and drifts by that drop once en rises, with a time constant of several microseconds, while the benches measure the ring within 40 ns of en. In the whole loop run of the CI run of a60b9e3 the ring's frequency at a fixed vctrl fell from −0.05% to −0.34% of the ring-side points over 1.6 µs (frequency per reference cycle against those points, read from the run's trace), and a ring of the same deck at fixed vctrl ran 398.46 MHz at 10 ns and 398.16 MHz at 340 ns while nring_f fell 0.28 mV. The loop tracked that frequency ramp with a static phase error near +133 ps, which missed lock_every_corner, and the model, whose ring has no drift, read 36.3% of error there.
   A 35 kΩ resistor with the same capacitor and no bypass settles in 0.21 µs with a drop of 0.35 mV, and its ring ran flat within ±0.03 MHz over 400 ns at ff_1v26_m40c, but the jitter bench then read 22.0 ps at ss_1v14_125c, 17.4 ps of it from the bias reference (`signoff sim`, jitter only). With 30 kΩ, the bypass back and 29.5 or 44 pF of cmim, it read 15.3 and 14.3 ps. The filter is now 100 kΩ of rppd with 44 pF of cmim (six units of the loop filter's size, about 0.03 mm²) and the bypass. The cmim has no gate leakage, so the drop is 0.67 mV at ff_1v26_m40c, and over 1 µs after en the ring slows by about 0.05% a microsecond (398.39 to 398.20 MHz) instead of 0.2%. The jitter bench reads 13.1 ps at ss_1v14_125c, 2.5 ps of it from the bias reference (hand runs and `signoff sim` on the uncommitted change).

Bias start-up against the enable wait
-------------------------------------

Band current settled long after en
   pll_ctrl raised en 25 reference cycles (1.0 µs) after pd falls. The ring bench's start-up run from power-down (bias block and vco, en held low, bands 15 and 0, pd falling through 5 kΩ at t = 0) put the stage mirror current within 0.5% of its operating point only 4.73 µs (tt_1v20_25c), 6.90 µs (ss_1v14_125c) and 3.41 µs (ff_1v26_m40c) after pd fell (`signoff sim` of the ring bench at commits c2c5be7 and 1e02ba2, with the 44 pF band filter). At 1.0 µs the band 15 current was 29% of its final value at tt_1v20_25c. While en is low the band filter's bypass was a PMOS with its gate at ground passing nring, about 0.5 V, so it conducted weakly, the 44 pF capacitor charged slowly and held nring down (0.45 V at 1.0 µs against 0.50 V). A wait of 178 cycles (7.1 µs) would cover that circuit, but it delays lock in the logic bench's cases to 15.78 µs, over the 15 µs limit.
   The bypass is now an NMOS driven by en_b, with about 0.7 V of gate drive. In hand runs of the same start-up deck the current then settled in 1.96, 2.65 and 1.47 µs at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c. The rest is the bias block charging 44 pF from its reference current. The wait before en is now 80 cycles (3.2 µs), which leaves about 0.55 µs at ss_1v14_125c.

Ring current with pd high (open)
   In the ring bench's start-up run the stage mirror carried 0.28 mA (band 0) to 0.94 mA (band 15) before pd fell, with vctrl held at vmid through 10 kΩ. The bias block's reference is off then, so the current flows through the V-to-I and the band switches, which neither pd nor en turns off. The specification has no power-down row, and the sequencer keeps pd low in every run the benches make, so no figure moves. It is not mended yet.


Loop bench on the mended band filter
------------------------------------

Static offset at the fast corner gone
   With the band reference filter on rppd and cmim, the whole run at ff_1v26_m40c locked (`signoff sim` on commits 3021f23 and 515feec, with the same figures). From −1240 ps the phase error peaked at +244 ps at the twelfth reference edge and fell to +20 ps at the last of 40, and the last ten edges averaged +34 ps, where the run of a60b9e3 ended on +133 ps. The ring's frequency in each reference cycle, taken from the feedback edges, read −0.02% to −0.07% of the ring-side points at that cycle's mean vctrl from the twentieth cycle to the last, with no trend, where it had fallen to −0.34% before. In the first twenty cycles, while vctrl moves fast within a cycle, it read −0.07% to +0.11%. The model's error there was 9.8% instead of 36.3%. No change was made to the loop bench for this.

Crossover over the fast corner's ramps
   The model bench's new ramp figures at ff_1v26_m40c put the crossover at 1.16 to 1.33 MHz against the plan's 0.7 to 1.3 MHz (`signoff sim` on commit 515feec). The top is reached in band 3 at 125 °C with vctrl at 0.773 V, where the model's Kvco is 417 MHz/V, with a pump current of 35.4 µA and a filter resistor of 9.63 kΩ as netlisted at that corner. The phase margin stays at 53.1° or more. Nothing was changed, because the spread of Kvco over the corners already stands in signoff/pending as loop-bandwidth.

Lane bench cost
---------------

Long run no cheaper without the ring (not mended)
   The lane bench took 19.7 CPU minutes at tt_1v20_25c (`signoff sim` on commit 6adc0d5), 17.8 of them in its long run of the ring and one lane: 2,829 accepted and 15 rejected time points over 120.2 ns, so the steps sit at the 45 ps cap, and 17,282 Newton iterations, 93% of their time in device evaluation of the lane's 4,546 devices. Three attempts were measured on a branch of the bench:

   1. The ring replaced by sources that replay one measured cycle of each tap through the tap buffer's equivalent resistance (372 Ω at tt_1v20_25c). The long run took 17,266 iterations against 17,339 with the ring, so the ring adds devices but no iterations, and every printed figure moved by less than 0.1 of its margin. That branch also stopped at ff_1v26_m40c in its trim, on a ring point with no operating point, so it was not taken.
   2. The step cap, on the first 12 ns of the long run: 1,758 iterations at 45 ps, 1,579 at 60 ps, 1,513 at 90 ps and 1,409 at 90 ps with trtol=20. The iterations follow the switching of the lane's tap inputs, not the step count.
   3. Tolerances on the same window: 1,676 iterations with vntol=1e-4 and abstol=1e-10, 1,720 with vntol=1e-5, 1,685 with reltol=1e-2 and 1,768 with rshunt=1e10.

   Every lane device is simulated at every time point, so the run cannot reach 10 CPU minutes on this schedule, and the bench stays as it was. The cost stands in signoff/pending under ci-budget.

Crossover over the fast corner's ramps (mended)
   The pump's current resistor (xrcp in the bias block) is now 165 µm long instead of 160 µm, so Icp falls by 3% at every corner. The model bench then put the crossover over both ramps at 1.13 to 1.29 MHz at ff_1v26_m40c and 0.74 to 0.92 MHz at ss_1v14_125c, with at least 53.4° of margin, and lock_time at 11.86 µs with the 80-cycle wait before en (`signoff sim` of the model bench on the uncommitted change). The pump bench at ss_1v14_125c still had its window (current mismatch 4.4%, tracking 5.4 mV, spur −77.8 dBc).

Phase steps with a whole lane
-----------------------------

Operating point of a lane on the running ring
   The run of `make phase-steps-lanes` starts lane 0 in reset on the phase_steps ring while it runs. It first held the ring's nodes with .ic from the twin run's last point and gave the lane's reset state (a reset run with the taps held at those levels) as a nodeset, as the lane bench does. At ss_1v14_125c with the nominal models that operating point did not converge. The first attempt, with both of lane 0's selected taps (5 and 6) high at the start and without KLU, had not ended after 29 CPU minutes, and a hand run of its deck with KLU was still in dynamic gmin stepping after 15 minutes. The second attempt, with both selected taps low at the start, failed its direct attempt after about 7 minutes and had not ended gmin stepping 3 minutes later. Every node of the ring and the lane is now held by .ic through the operating point, which converged by dynamic gmin stepping, and the lane run took 16.0 minutes of ngspice with its 1,562 transient points (nominal models, commit 2a38e3f). The selected taps stay low at the start.

Model agreement after the band filter's bypass
----------------------------------------------

Model error over the limit at two corners
   In the whole CI run of commit 00317f6 the loop bench read model_error_pct 20.2% at tt_1v20_25c and 23.5% at ss_1v14_125c against the limit of 20% (9.3% at ff_1v26_m40c), where the runs before the band filter's bypass became an NMOS and before the pump's current resistor grew to 165 µm had read about 11.7% and 11.9%. One change at a time at tt_1v20_25c (`signoff sim`, loop only): the resistor back at 160 µm read 22.0%, and the PMOS bypass back read 11.0%, so the bypass made the difference.

   Rerunning the model alone on the transistor trace of the tt run with its tuning table scaled by +0.02% and +0.04% read 15.7% and 12.0%: the model's ring ran about 0.03% slower than the ring in the loop over the step's response. A hand run of the loop's ring-side deck at tt_1v20_25c showed why. As en rises, the NMOS bypass turns off and leaves its channel charge on the filtered node: nring_f fell 0.068 mV in a nanosecond and then recovers through 100 kΩ and 44 pF (4.4 µs). The ring-side points that the model's table comes from are read 6 to 21 ns after en, in that dip, while the loop's ring climbs out of it over the whole run. The PMOS bypass it replaced had almost no channel left to give at its weak turn-on, which is why it agreed.

   The bypass now has a dummy beside it: an NMOS of half its width with drain and source both on nring_f, driven by en_on, so it takes up the bypass's channel charge as en rises. In the same hand run the step at en fell to 0.0075 mV. With it the loop bench read 13.6%, 19.0% and 9.4% at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c (`signoff sim`, loop only, on the uncommitted change).

Model's ring without the tuning path's lag
   The same traces showed the model's first correction after the phase step larger than the transistors': 221 ps against 165 ps at tt_1v20_25c. A 10 mV step of vctrl on the ring-side deck (hand run at tt_1v20_25c, band 4 at 0.59 V) moved the ring's phase line 8.1 ns later than an instant answer would, with node x rising over about 6 ns after a nanosecond's delay: the v-to-i amplifier and its mirrors form a pole near 20 MHz that the model did not have. The model's ring now follows vctrl through a first-order lag of the measured time constant (tuning_delay in its parameter file, measured by the model and loop benches at each corner), and the crossover and margin figures include its phase. Rerun on the traces of the dummy switch's runs it changed the model's error from 13.6% to 13.1% at tt_1v20_25c, 19.0% to 19.1% at ss_1v14_125c and 9.4% to 8.5% at ff_1v26_m40c, and it took 2.4° to 3.7° from the margins. With the dummy switch and the lag together the loop bench read 13.2%, 18.9% and 7.8% at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c, with tuning delays of 8.7, 12.8 and 5.2 ns (`signoff sim`, loop only, on the uncommitted change), and the model bench at ff_1v26_m40c put the least margin over both ramps at 50.8° with the crossover at 1.13 to 1.29 MHz.

Tuning lag taken off the lock point
   In the whole CI run of commit 724eefd the model bench measured its lag at the middle of the window on its first lock band, and read 4.0 ns at tt_1v20_25c (band 4 at 0.625 V, 413 MHz) where the loop bench read 8.7 ns at 0.59 V in the same band (13.7 and 12.8 ns at ss_1v14_125c, 5.6 and 5.2 ns at ff_1v26_m40c). The lag halves over those 35 mV, so the model bench now measures it where its lock band gives 400 MHz at the corner's temperature. The model still takes one lag for every band and vctrl.

Difference that remains (not mended)
   Scaling the model's tuning table by +0.02% still cuts its error on the dummy switch's traces, from 13.1% to 9.7% at tt_1v20_25c and from 19.1% to 13.6% at ss_1v14_125c, and after the peak the transistors' phase error falls faster than the model's: at ss_1v14_125c from +173 ps at the sixteenth reference edge to +30 ps at the twenty-ninth (about 7.4 reference cycles a time constant), the model's from +226 ps to +107 ps (about 17 cycles, near R·C1). In the ring-side deck node x, gv and the stage mirror settle within 20 ns of en, so the ring-side points are not read early. The cause lies in the loop itself and is not found; ss_1v14_125c keeps about 1% below the limit.

Ring-side points read too short
   The first loop bench run with the dummy switch stopped at tt_1v20_25c: its lowest ring-side point, 0.3 V under the preset, left 5 periods in the 40 ns run where 6 are needed (its eleventh rise had come at 39.99 ns before). Those runs now last 48 ns.

Drawing the vco
---------------

The runs named here are signoff's drc, lvs and pex on a trial configuration of kind analog that lists the vco alone, with its layout from `make layout`.

Metal2 straps on one-micrometre fingers
   Each device's straps were first 0.3 of the finger width tall, and at least 0.26 µm. On the 1 µm fingers of the band switches that gave two straps 0.3 µm tall and 0.2 µm apart, which drc found in the bias column (M2.b). Straps on fingers under 1.5 µm are now 0.26 µm tall.

Latch-up distance
   A stage drawn alone failed LU.a on its right half, because its tie column is on its left. The ties past the last stage mend the array and the stage alone. Later the bias column failed LU.a across the 33 µm of the V-to-I pass device, whose second tie lay beyond the track band, and the gain array of 17 units with ties only at its ends failed LU.b. The second tie of a column now sits next to its widest device, and the gain array has a tie between its eighth and ninth units.

Notch at a tie
   The Metal1 from a stage's supply strap to its tie column stopped at the tie's edge, while the tap PCell's own Metal1 starts 0.16 µm inside it, which left a notch (M1.b). The joining Metal1 now reaches 0.5 µm into the tie.

Via endcaps
   A track that ended at the edge of a 0.26 µm strap covered its Via2 by only 0.035 µm at the end, and the jumpers from the ring's supply lines to the bus ended at their Via3 (M3.c1 and V3.c1 ask 0.05 µm). Every track now runs 0.15 µm past the centre of its last via.

Resistor with bends
   The kit's rppd PCell raises an UnboundLocalError (its ps) for any b above 0 and draws one head only. The long resistors are straight pieces in series instead: xrfilter is 4 × 48 µm, xrv 4 × 48.25 µm, xrlift 6 × 55.5 µm, xrntail and xrpref 2 × 19 µm. LVS merges the pieces, and each joint adds a pair of contact heads to the resistance.

Ring wiring heavy and uneven
   With the links in a channel above the ring, every q and qb carried 80 to 87 fF of extracted wiring (pex) against the schematic's estimate of 16 fF, because each climbed past the starving devices to the channel. The links now run in the gap between the stage's halves, with the switching rows next to the gap, which took the nodes to 63 to 72 fF. The spread came from the link lines of neighbouring pairs, which ran side by side over lengths that differ from pair to pair, and the tap wires ph8 to ph15 carried 2.7 fF more than ph0 to ph7, because the right-hand device of each pair row crossed more tracks to reach the shared supply tracks and the high track ran longer than the low one. The shared nets now have a track on each side, the low and high tracks are drawn alike, and a grounded line runs between pairs. At a line pitch of 0.7 µm that gave 74.4 to 75.1 fF on every ring node, and at the 1 µm pitch now used 69.7 to 70.3 fF. With the wider supply tracks and rails below, every ring node carries 71.9 to 72.5 fF and every tap wire 32.3 to 32.5 fF. That is still far above the schematic's estimate, so the ring's frequency is to be measured on the extracted cell.

Supply wiring too narrow
   The first drawing carried each stage's current (about 1 mA, from the vco's 9 mW at 400 MHz) on 0.2 µm Metal3 tracks through single vias, and the ring's vss came back from the bottom row through 165 µm of such track. No check here sees that, because the extraction is capacitance only, and it was found by a hand estimate from the kit's typical 88 mΩ/sq and 9 Ω a via. The ring's supply and starving tracks are now 0.5 µm wide, every strap meets its track with as many vias as it holds, the supply lines above the ring and on the bus are 3 µm wide, and the joins between them 2 µm.

Supply pins and the far stages
   The layout was then extracted with resistance (signoff's pex with parasitics = "rc" on the trial configuration) and its operating point taken by hand in ngspice at tt with vctrl at 0.9 V, every band bit set and nring at 0.75 V, where the eight stages rest at their balanced point and draw about 18 mA. Every stage's supply sat near 1.00 V and its ground near 0.20 V, because the 0.6 µm vdd and vss pins reached the supply lines through one via at each level. With 3 µm pins and via arrays the stages' supplies ran from 1.175 V at stage 0, next to the pins, to 1.144 V at stage 4, the farthest, and their grounds from 57 to 67 mV. A spread of that size moves the stages' starving currents apart, and the phase steps with them. Each half of the ring now also has a TopMetal1 rail 20 µm wide across all stages, fed beside the pins and met by every stage's supply tracks through via stacks, and the same run gave supplies of 1.171 to 1.179 V and grounds of 34.6 to 35.8 mV.

Via arrays
   The first via arrays on the 3 µm supply lines used the 0.22 µm spacing and failed V3.b1, which asks a wider spacing in arrays of more than three by three. Such arrays now use 0.29 µm.

Ideal elements in the schematic
   lvs refuses spice/vco.spice as it stands, because the schematic holds its estimated wire loads as 55 ideal capacitors (cen, cnring, cps and the rest). Against a copy without them the layout matches, with 245 devices and 25 ports. The wire loads must leave the vco's schematic when its drawn layout is signed off.

Extracted ring latched at the top band
   The vco_alone bench (signoff/vco.toml) raises en through 5 kΩ in band 15 with vctrl at the top of the window, and on the merged extraction the ring latched at every corner: ph0 stayed at the supply, every q and qb settled near 0.99 V at tt, and the vco drew a steady 23.6 mA. With en through 1 Ω the same deck latched at tt, ss and ff too, and the schematic of spice/vco.spice in the same deck ran at 955 MHz at tt. Started in band 8 at vmid and stepped to band 15 at the top 5 ns later, the extracted ring ran at 810 MHz at tt, while at ss it latched already in band 8. It was the latch of design review D1, met here at the top band with a stiff en as well. With the enable driver of Enable released out of order, the same bench gave 810.7, 584.2 and 1071.8 MHz at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c in a whole `signoff run signoff/vco.toml` made by hand.

Bias fault ended the model bench in an error
   In the whole CI run of commit ecd690f the planted bias fault (the constant-gm share of the ring reference at 36 times its current) was not caught. At ss_1v14_125c the model bench printed ramp_lol_flags 2 and ramp_cycle_slips 379, and then stopped with an error while it worked out the loop figures over the ramps, because a ramp that had lost lock drove vctrl from −0.005 to 1.139 V, off the ends of band 3's table. A bench that stops gives its rows no value, so signoff saw no row go from pass to fail. The ramp figures (ramp_fc_min_mhz and the rest) were added after the fault was planted, and no fault run had finished since. The model bench now prints them only when neither ramp lost lock, slipped or changed band, and says so when it leaves them out, because the ramp rows fail in that case anyway.

Start-up of the extracted vco
-----------------------------

The runs named here are hand runs of the ring bench's start-up deck on the merged extraction of the vco, with the bias block and four lane inputs on every tap, in bands 0, 7, 8 and 15 at the window ends and vmid, each with en from a kit flop (sg13g2_dfrbp_1 through 20 fF) and from the same flop through 5 kΩ.

Enable released out of order
   The first drawn vco drove en_b and en_on from 1 µm / 2 µm inverters in series, against 244 fF and 187 fF of extracted wiring and the gates of stage 0's supply switches. With the flop driving en directly, en_b fell 1.6 ns and en_on rose 3.5 ns after en at ss_1v14_125c (1.1 and 2.4 ns at tt_1v20_25c), so the pmos switch released q0 while the override still held qb0 high. Both outputs sat high for up to about 2 ns, and the ring settled with q equal to qb in every stage. It latched in 11 of the 24 cases at ss_1v14_125c (band 7 at the window top, band 8 at vmid with the slow edge and at the window top, and every case in band 15) and in 7 at tt_1v20_25c (band 8 at the window top with the slow edge, and every case in band 15), from the latched state and from a working hold alike. The driver is now a small inverter that squares en, followed by two matched paths: two more inverters (4/8 µm and 16/32 µm) to en_b, and an always-on transmission gate and one inverter (12/24 µm) to en_on. en_on now leads en_b by 30 to 60 ps, so stage 0 is released with both outputs low for at most about 0.2 ns. The ring starts in all 24 cases at every corner, judged against the tuning table: in the whole ring bench at ss_1v14_125c, and at tt_1v20_25c and ff_1v26_m40c in hand runs of the bench's start-up code with the table of those four bands.

Enable driver at the top of the bias columns
   The new driver was first drawn where the old inverters sat, at the top of the bias columns. Its inner nets ran down the columns' tracks to the bus and carried 90 to 100 fF of wiring each, and en ran beside en_x for 30.6 fF. As en_x fell it held en near 0.9 V for about 0.5 ns while the flop drove it, and en_b still fell 1.16 ns after en at ss_1v14_125c. The driver and the band filter's bypass now sit at the foot of the columns next to the bus, with the tracks of the enable nets laid first and en between en_y and en_on, which switch with it. The inner nets carry 44 to 56 fF, en 33 fF and en_b 0.68 ns after en at ss_1v14_125c. The move lengthens the tracks of ps, ns, gv and x by the driver's height, about 26, 15, 13 and 10 fF of wiring.

Open-loop points on the latching vco
   On the unmended extracted vco the ring bench's own tuning points, which raise en through 5 kΩ, also latched at ss_1v14_125c (band 8 at vmid), and with en through 1 Ω band 7 still latched at vmid and the window top. The ring bench therefore stopped before its start-up check on that vco, and the start-up cases above were judged against the frequency that each run reached rather than against the tuning table.

Start-up cases' run time
   The 24 start-up cases, each with a 10 ns hold before en rises and 50 steps a cycle, took 6.2, 7.1 and 8.1 CPU minutes at ss_1v14_125c, tt_1v20_25c and ff_1v26_m40c on a machine shared with other runs, and the whole ring bench on the extracted vco took 19.1 CPU minutes at ss_1v14_125c. Its 20-minute limit stopped the first run during the start-up cases, so the limit is now 40 minutes. With 25 steps a cycle the start-up cases took 4.0 CPU minutes at ss_1v14_125c, but every frequency read 2.4 to 6% below the tuning table, so every case failed the 2% test and the runs keep 50 steps a cycle.

Benches on the extracted vco
----------------------------

Enable edge in the benches
   With en through 5 kΩ, the ring and jitter benches' preset search at ss_1v14_125c latched the extracted ring in band 8 at vmid: ph0 gave one edge and stopped, and the retries on slower guesses ended in a time step too small. In the phase_steps bench (sample 1, four lanes' input buffers on every tap) a kit buffer (sg13g2_buf_1) with 20 fF of wire was not enough either, because en then rose over about 1 ns and every stage stopped with both outputs near 0.93 V. Driven straight from its source with an 80 ps edge, the same deck started. The open-loop ring deck, the jitter bench's ring run and the phase_steps decks drove en stiffly until the enable path was mended (see Enable released out of order). They raise en through 5 kΩ again, and in the whole `.ci/run` of commit 4745aff every bench started the ring at every corner.

Phase step trim on a fixed slope
   On the extracted ring, 11 of the 20 phase_steps samples at ss_1v14_125c ended about 0.5% slow after the trim, outside the bench's own frequency check. The trim took one step on a slope fitted to the schematic and ran on twice the measured run's time step, which read the extracted ring slower by a different amount. Every trim run is now a measured run at the final step: the first move uses an assumed slope of 250 MHz/V, later moves the secant of the last two runs, and the first run within 0.2% of 400 MHz is the one measured. A trim that needs more than six runs fails the sample. On the first two samples the trim met the tolerance on its second run.

Jitter bench on the extracted netlist
   The jitter bench stopped at once on the merged extraction, because it could not tell the V-to-I from the ring stages. Magic splits the band reference's 100 kΩ filter resistor into four straight pieces, so the filtered net was not recognised, and the V-to-I's tail, gated by it, joined the stages through the filter's bypass switch and the enable net. Resistors in series are now joined before the cell is grouped. The extraction also names a channel's ends in either order, so one stage's foot was missed as a starving device, and it writes a head or foot as two lines where its edge and inner fingers differ, which doubled the count of stages that scales the switching devices' noise. Starving devices are now turned round to put the fed net first, the scale is the number of ring nodes behind the taps, and lines in parallel share one conductance and one current.

Last kick without a settled edge
   At tt_1v20_25c on the extracted ring the jitter bench's fit stopped with a kick followed by no settled edge. The kick run ended one cycle after its last kick, which fell at 0.94 of a cycle: the rising edge right after it lay within the settling time, the next one past the run's end, and the falling edge between them is not fitted, because falling edges count only between rising ones. The run now ends two cycles after its last kick, whatever the kick's phase.

Extracted ring latched in a mismatch sample
   In the phase_steps run over 20 samples at ss_1v14_125c on the extracted vco (`signoff sim`, en driven from its source with an 80 ps edge), sample 9 never started: in every band of the search the stages stopped with both outputs of each stage equal (about 0.93 V at stage 0 and 0.16 V at stage 3), the same latched state that a slow edge on en gives (see Enable edge in the benches). Its cause in this sample was not traced further. A stiff edge on en is therefore not enough on every mismatch draw, and the phase step rows fail until the enable path is mended so that the ring starts on every draw. The other 19 samples started and gave steps of 148.2 to 166.0 ps. With the mended enable path and en through 5 kΩ, all 20 samples started in the whole `.ci/run` of commit 4745aff, with steps of 146.9 to 166.1 ps.

Loop on the extracted vco
-------------------------

The runs named here are `signoff sim` of the loop bench, one corner at a time, on the extracted vco that `make extract` merges into build/merged/vco.spice.

Model comparison lost in the split
   The whole transistor run was expected to cost 1.5 to 1.7 times as much on the extracted vco as on the schematic, which passes the bench's 30 minutes at ff_1v26_m40c. Where the estimate passed 30 minutes, the bench took the specification's split, which decides lock but compared nothing with the model, so model_agreement had no figure. In the split the bench now also runs the loop on transistors from the whole run's start for two R·C1 of the filter as netlisted, or for as many reference cycles as its estimate fits in 30 minutes but never fewer than 24, and compares the model with that run as with the whole run. A missing comparison stops the bench. On the vco as drawn now the estimate fits at both corners run: 23.6 CPU minutes at ff_1v26_m40c (24.2 taken) and 22.1 at tt_1v20_25c (22.5 taken), so both still run the whole loop. A second estimate at ff_1v26_m40c read 26.6 minutes on a more loaded machine, so a corner near the limit can change its run kind from one run to the next.

Correction check of the split at the fast corner
   The split was run at ff_1v26_m40c in a copy with its limit set to 15 minutes (run_kind 2, 24 comparison cycles). The comparison run repeated the whole run's first 25 phase errors exactly, and model_error_pct read 9.9% against 15.0% over the whole run's 40 cycles. The check run then read no correction, so locked was 0, although the whole loop locks there. Its phase error moved by 319, 371, 310 and 223 ps in its first four cycles, so the feedback period lengthened for one cycle and shortened again as the error shrank, and the test compared only the fourth cycle with the first. The whole run's own first cycles (223, 296, 270 and 218 ps) failed it too. A correction now needs any later period within the three cycles to be longer than the first, with vctrl held on the right side as before. The new test passes on the recorded traces of both runs; the split was not run again with it.

Extracted ring stopped at the slow corner
   At ss_1v14_125c the loop bench stopped in its preset search. In band 8 at vctrl 0.597 V the extracted ring gave one rising edge after en rose and then held ph0 high, and the next run ended in "timestep too small". In a copy with en driven through 10 Ω instead of 5 kΩ and 2 kΩ the preset search passed (band 7, 0.556 V), but the loop's ring-side run 0.3 V above that (0.856 V) again gave one edge and stopped. The fault lay in the vco's enable path, so the bench was left as it is, and with the mended enable path the loop bench ran the whole loop at ss_1v14_125c in the whole `.ci/run` of commit 4745aff. With the top ring-side point also moved to 0.15 V above the preset, that copy ran the whole loop at ss_1v14_125c (run_kind 1, estimate 18.5 CPU minutes, 20.3 taken). It locked, and model_error_pct read 22.5%, over the 20% limit. The model overshot to 237 ps where the transistors reached 147 ps.

Extracted vco
-------------

Ring slower than its schematic
   The extracted ring runs at 0.83 to 0.93 of its bare schematic (the schematic without wire loads) at the window's centre. Over bands 0, 5, 10 and 15 the ratio is 0.87 to 0.89 at tt_1v20_25c, 0.83 to 0.86 at ss_1v14_125c and 0.91 to 0.93 at ff_1v26_m40c, lowest in band 5. At the slow corner 400 MHz then sat 0.03 V under the window's top in the preset band, and Kvco on the lock bands fell to 201 to 283 MHz/V.

Tuning slope restored by the gain step
   The slow corner locks three bands above the fast one (band 6 against band 3, with the typical corner in band 4), so the gain array's step per band gives the slow corner its slope back without raising the fast corner's. Shortening both V-to-I resistors by 15% instead (the zero point kept) was estimated from the ring's operating points to give 430 MHz/V at the fast corner's lock point, a crossover near 1.4 MHz, and was not drawn. Six units a step on a base of 16 (from three on 24) gave, in the model bench, fc 0.818 MHz and 52.4° at lock at ss_1v14_125c (band 6, vctrl 0.577 V), but 0.690 MHz at the cold end of the ramp, where band 6 flattens towards the window's top. At ff_1v26_m40c the same vco gave 1.063 to 1.260 MHz over the ramps with at least 50.8°. The array now has seven units a step on a base of 12. The typical corner's band 4 keeps its 40 units, the fast corner's band 3 loses one and the slow corner's band 6 gains two. At ss_1v14_125c the model bench then reads fc 0.833 MHz and 52.9° at lock (band 6, vctrl 0.570 V) and 0.695 to 0.833 MHz over the ramps with at least 52.9°, so the crossover at the cold end of the ramp is still 0.7% under the plan's 0.7 MHz. Band 6 barely moved (405.3 to 407.6 MHz at vmid), because the ring's frequency, not the stage current, flattens there. At ff_1v26_m40c it reads 1.013 MHz and 52.1° at lock (band 3, vctrl 0.732 V) and 1.013 to 1.239 MHz over the ramps with at least 50.5°.

   The ring bench's local slopes on the lock bands at ss_1v14_125c (six units a step) run from 184 to 348 MHz/V. The lowest lie at the window's top in bands 7 and 8, which reach 400 MHz only in the lower half of the window, because the ring's frequency flattens at high stage current at 1.14 V. Band 6, where the loop locks, falls from 347 to 220 MHz/V across the window.

Crossover under its floor at the cold end of the slow corner's ramp
   With the gain array at seven units a step on a base of 12, the model bench's crossover over the 10 ms ramps fell to 0.697 MHz at ss_1v14_125c against the plan's 0.7 MHz, where band 6 flattens towards the window's top at −40 °C (whole `.ci/run` of commit 4745aff). The fast corner's highest crossover was 1.244 MHz, so the loop's gain had 4% of room upwards. The filter resistor is now 43 squares of rppd (from 41.5), 3.2% more, with its 2 µm width kept so that Icp·R still tracks only the supply. The model bench on the extracted vco then read 0.714 to 0.838 MHz with at least 52.8° at ss_1v14_125c, 0.916 to 1.056 MHz with at least 51.9° at tt_1v20_25c and 1.051 to 1.276 MHz with at least 51.1° at ff_1v26_m40c (`signoff sim` of the model bench at each corner on the branch that made the change). Kvco on the lock bands still spans 180 to 476 MHz/V over the corners against the plan's 240 to 400.

Ring stopped after en at high stage current
   The extracted ring stops after one edge when en rises in band 8 or above with vctrl at the window's top at tt_1v20_25c (band 9 at ff_1v26_m40c), and the ring bench's point runs then end in a time step too small or in no steady frequency. Driving en stiffly did not change it. A ring that starts in band 0 keeps running when its band is raised 4 ns after en, so the figures in this section were measured that way, from 30 ns on, in a working copy of the ring's point runs that is not part of the tree. A first copy that also stepped vctrl from the window's bottom read up to 5% slow at the window's top, because the V-to-I's slew had not settled by 40 ns. It was the latch of Enable released out of order, and with the mended enable path the ring bench measured every point and start-up case at every corner in the whole `.ci/run` of commit 4745aff.

Model agreement at the slow corner on the extracted vco
   In the whole `.ci/run` of commit 4745aff the loop locked at every corner on the extracted vco, but model_error_pct read 34.9% at ss_1v14_125c against the 20% limit (10.7% at tt_1v20_25c, 13.6% at ff_1v26_m40c). After the 1.24 ns phase step the transistors' error crosses zero near 460 ns, peaks at +95 ps near 706 ns and ends at −11 ps after 1.63 µs. The model crosses zero near 345 ns, overshoots to +229 ps near 626 ns and still reads +48 ps at the end. In the first reference cycle the model's error shrinks by 97 ps, the transistors' by 60 ps. The model's ring there comes from the loop's own ring-side points (287 MHz/V at the lock point) with a tuning lag of 12.4 ns from a 10 mV step, so a difference in how the ring follows the pump's first large pulses is one candidate, and the start-frequency offset of design review D4 is another. Neither was traced in this landing, and the row stands in signoff/pending with its figure.
   In the whole `.ci/run` of commit 40601a8, with the filter resistor 3.2% higher, the row read 35.0% at ss_1v14_125c (10.7% and 13.5% at the other corners). Its causes are recorded below.

Ring-side points read while the ring starts
   The loop bench's ring-side points were read 19 to 34 ns after en, over six cycles, and the transistor run took its first feedback edge about 20 ns after en. Hand runs of the loop's ring-side deck at ss_1v14_125c (band 6 at 0.5816 V, the vco on a supply of its own, 0.3 to 1.2 µs) showed the ring about 3,600 ppm slow over the first 20 ns after en and 300 ppm slow over the next 20 ns, and within 30 ppm of its later trend from about 30 ns on, when the vco's supply current (7.73 mA) and the V-to-I's node x had settled. The trend is the band filter's. nring_f falls about 0.09 mV a microsecond and the ring slows by about 105 ppm a microsecond at ss_1v14_125c, about 400 at tt_1v20_25c (1.2 µs runs) and about 300 at ff_1v26_m40c (a 300 ns run). Under the 50 ps step cap the ring at 400.2 MHz took 0.02 of a step less than fifty steps a cycle, so its edges crossed the time points once every 45 cycles and its frequency from one cycle to the next swung by ±250 ppm with them. Six cycles could therefore misread a point by hundreds of ppm. The point at the start vctrl read about 450 ppm slow against the settled ring, and on the model's vctrl, taken as the transistor trace takes it (the mean over each reference cycle, where the model had traced its value at the reference edge), the model sat 0.45 to 1.0 mV above the transistors from the fifth reference cycle on.
   The model's slow tail is the loop's own. A linear loop with the same R, C1, C2, pump current, Kvco, divider and tuning lag gives the model's response within a few ps (+229 ps at the sixteenth edge, +53 ps at the fortieth), and its slowest closed-loop pole lies at 519 ns, near the filter's zero (R·C1 = 787 ns). It is the phase step's answer and not a start offset, and the transistors have it too.
   The loop's steps are now held at 49.62 ps, fifty steps and a golden fraction a 400 MHz cycle, and the ring's frequency is fitted from its edges with their position between time points taken out. The ring runs free from en with the divider in reset, and the phase step comes about 112 ns after en. The ring-side points lie at the start vctrl and 30 mV each side, and are read over 40 to 100 ns after en in the same deck, the start vctrl from the preset and 30 mV above it. The model traces vctrl as the mean over each reference cycle. The bench prints the transistor ring's frequency over that window against the model's table (start_offset_ppm) and fails beyond 20 ppm. model_error_pct read 19.0%, 7.1% and 14.1% at ss_1v14_125c, tt_1v20_25c and ff_1v26_m40c, and start_offset_ppm +15.6 ppm at ss_1v14_125c against the mean of vctrl, and +3.6 and −19.7 ppm at the other two against vctrl through the tuning lag (−2.6 ppm at ss_1v14_125c recomputed that way from its run). The bench took 31.1, 31.0 and 34.2 CPU minutes (`signoff sim`, loop only, on the uncommitted change).

Pump's switching charge left out of the model
   After that change the model's error at ss_1v14_125c came from the sixth edge on, where the transistors' phase error sat 60 to 77 ps under the model's. Per reference cycle the transistor pump put 1.46 fC more on the filter than the model's pump at the same phase error, and 3.5% less per ps of error. The pfd, pump and filter with ref and fb in phase at 25 MHz deliver 1.41 fC a comparison at ss_1v14_125c, where the pump's dc currents over the pfd's shortest pulse give 0.07 fC, so the switches add 1.34 fC (0.76 fC at tt_1v20_25c and 0.16 fC at ff_1v26_m40c), worth a static phase error of about −55 ps at ss_1v14_125c. The model's pump now adds that charge once a comparison (pump_switch_charge in its parameter file, measured by the loop bench, and not yet by the model bench). Spread over the whole overlap of up and dn it delivered 16% too little in a step case of the unit tests' parameter file, because the pfd model ends both pulses pfd_pulse after the first edge when the second comes within the reset delay, so it flows over the first pfd_pulse − pfd_reset_delay of the overlap.
   The same runs showed the edge of en coupling 0.4 to 0.5 mV into vctrl, still settling through R into C1 over the window, and start_offset_ppm read −19.7 ppm at ff_1v26_m40c. vctrl is now held at its start through an ideal switch for the first 40 ns after en. With the hold alone the bench stopped at tt_1v20_25c and ff_1v26_m40c on −26.1 and −26.8 ppm, because the hold's corners gave the loop deck other time points than the ring-side deck's, and the ring's simulated frequency moved by about 20 ppm with them. The ring-side deck now takes the same corners on a node of its own. model_error_pct then read 5.4%, 9.5% and 15.1% at ss_1v14_125c, tt_1v20_25c and ff_1v26_m40c, with start_offset_ppm +4.2, +4.1 and −3.9 ppm, and the bench took 28.1, 29.6 and 32.5 CPU minutes (25.7, 29.0 and 30.8 in the whole `.ci/run` of 4745aff), in `signoff sim` of the loop bench on the uncommitted change.
   The hold was an ideal switch on vctrl, between the pump, the filter and the ring, where the specification allows none, so it was taken out again with the ring-side deck's matching corners. Without it, on the 3.2% longer filter resistor, model_error_pct read 5.6%, 10.4% and 11.7% at ss_1v14_125c, tt_1v20_25c and ff_1v26_m40c, with start_offset_ppm −2.6, +1.6 and −14.1 ppm (`signoff sim` of the loop bench at each corner on commit ea9466d). At ff_1v26_m40c the short run estimated the whole run at 32.3 CPU minutes, so the comparison came from the split (run_kind 2). A free run window opened 100 ns after en in place of 40 ns, so that the coupled charge would have settled, read 6.0% and 15.2% at ss_1v14_125c and ff_1v26_m40c (+1.4 and +5.1 ppm) but stopped at tt_1v20_25c on −53.5 ppm, so the window stays at 40 to 100 ns.
   What remains is the ring's drift after en, which the model does not have. Over the run the transistors' mean vctrl rose 0.3, 0.55 and 1.1 mV above the model's at ss_1v14_125c, tt_1v20_25c and ff_1v26_m40c, about 130, 275 and 560 ppm a microsecond of ring frequency, and at ff_1v26_m40c the transistors ended on +56 ps where the model ended on +7 ps. A free run long enough for the band filter (4.4 µs) would cost more than the whole run, so the drift is left in the comparison.

Logic flow
----------

Frequency counter too slow for div2
   With a single 9-bit saturating counter on div2, the first flow run missed setup by 0.222 ns at the slow Liberty corner with the 5% derate, from counter[3] through the increment back into the counter (div2 closed up to 471 MHz against 526 MHz, no routing violation; ``flow/run.sh`` on the RTL of commit d73c5af with div2 at 1.90 ns). The count is now a 2-bit prescaler, a 3-bit middle part and a 4-bit upper part with carries through flops, and the word is held two edges later. Setup slack then read +0.493 ns at 1.89 ns (flow bench at commit c6f8340).

Crossings of the operating range
--------------------------------

These were found by ``make crossings`` on commit 0de52bc, on the extracted vco with the other blocks as schematics. None is mended yet. The runs are described in Crossings of the operating range.

Start-up judged off frequency at slow and cold
   At ss_1v14_m40c the ring bench's ring_startup row read 0. The ring started within 2 ns of en in every case, but in band 0 with vctrl at the window's bottom it ran at 71.3 MHz over the three judged cycles, 2.1% above the 69.85 MHz of the bench's own tuning run, against the check's 2% tolerance. Both en pulses of that case failed so. Whether the start-up deck's bias or its time step sets the difference has not been traced.

Band current still settling when en rises at slow and cold
   At ss_1v14_m40c the vco's supply current settled 5.41 µs after pd fell (band 0, 4.86 µs in band 15), against the sequencer's wait of 80 reference cycles (3.2 µs), so enable_margin_us read −2.21. It was 1.77 µs at ss_1v14_125c_rc_bcs. The cause is not traced. The bias block charging the band reference's 44 pF from its reference current, as at the sign-off corners, is the first candidate.

Hold shorter than the plate's settling at slow and cold
   At ss_1v14_m40c the pump bench's C1 plate took 8.59 µs in hold to come within 5 mV of vmid from a window end, against the sequencer's hold of 150 reference cycles (6 µs), so the loop would close on a plate still off vmid and step the ring. The cause is not traced; the hold switch's drive at 1.14 V with the cold slow threshold is the first candidate.

Loop gain high at fast and hot on the low supply
   At ff_1v14_125c the ring's local Kvco on the lock bands reached 558 MHz/V against the plan's 400, and the model bench put the crossover at 1.316 MHz with 46.6° of margin at lock, against the plan's 50°. The transistor loop locked there, and its comparison read 1.290 MHz, 46.8° and a model error of 9.9%. At ff_1v26_m40c_rc_wcs the model's crossover reached 1.318 MHz over the ramps with 47.9°, and at ss_1v14_m40c it fell to 0.697 MHz against the plan's 0.7 MHz. The filter resistor was set on the sign-off corners, where the crossover spans 0.714 to 1.276 MHz.
