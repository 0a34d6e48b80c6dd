Design failures
===============

These notes record the design failures met while saunter-tick was built. Each gives the failing case, its cause and the fix, and ends with the run that shows it, named by commit, bench and corner and by whether the figure came from the model, the schematic with estimated wire loads or the extracted vco.

Ring and bias
-------------

Latch starved with the inverters
   The cross-coupled latch first had starving devices of its own, carrying the same current as the main inverter, and the ring would not run below about 40 µA. Each stage now has one header and one footer shared by its four inverters. Shown by design runs of the first landing on the schematic, recorded in commit 9abf5c7.

Switching devices at twice the minimum length
   With every ring device at 0.26 µm the ring saturated at 354 MHz. The inverters are now at minimum length, and only the starving devices are long, for matching and flicker noise. Shown by design runs of the first landing on the schematic, recorded in commit 9abf5c7.

V-to-I input range
   Neither an NMOS-input nor a PMOS-input V-to-I covers the window from 0.35 V to vdd − 0.30 V, because the lv PMOS needs about 0.45 V of gate drive. The V-to-I amplifier therefore has a complementary input pair. Shown by design runs of the first landing on the schematic, recorded in commit 9abf5c7.

V-to-I zero offset
   With a V-to-I current of vctrl/R, band 0 could not reach 240 MHz/V. An offset current taken from nring made the V-to-I current rise as the reference fell, and the fixed-code drift stayed at +7.3% at tt. A second rppd from vdd (xrlift) now sets the zero-current point at 0.22·vdd, which is flat with temperature, and the first ring's drift fell to at most 1.4% at every corner. Shown by design runs of the first landing on the schematic, recorded in commit 9abf5c7.

Vgs/R start-up
   The release device of the start-up kick was too weak, so the kick never let go. Once widened, the kick device held a second operating point, with vc at 0.15 V and nring at 0.81 V, in which the ring ran three to four times fast. The kick devices are now 0.3/8 µm and carry about 1 µA. Shown by design runs of the first landing on the schematic, recorded in commit 9abf5c7.

Constant-gm trend over temperature
   The plan assumed that a constant-gm current rises about 2.1 times from −40 to 125 °C. In simulation it fell 13% at 30 µA and rose 1.64 times at 8 µA, and the ring alone runs 8 to 16% faster hot at a fixed current. The weights of the constant-gm and Vgs/R shares were set from these simulations rather than from the plan's figure. Shown by design runs of the first landing on the schematic, recorded in commit 9abf5c7.

Enable override too weak
   Overrides of 2/4 µm could not stop the ring in band 15 with vctrl at the window's top. Gating the band current with en instead kicked nring by 15% and released the overrides unequally. Each stage now has series supply switches, and only stage 0's open while en is low, so the overrides always win, at a cost of about 6% of the top frequency. Overrides of 1/2 µm let the ring latch in band 13, so they stay larger. Shown by design runs of the first landing on the schematic, recorded in commit 9abf5c7.

Enable released too soon
   With en low for only 2 ns the ring latched again in band 0 at the slow corner, because the override had not flushed all eight stages. en must stay low for at least 10 ns, and the ring bench waits 10 ns before it raises en. Shown by design runs of the first landing on the schematic, recorded in commit 9abf5c7.

Band units starved by their degeneration
   The redesigned ring's band units and reference device first had 9 kΩ of source degeneration, sized for a 22 µA reference. The reference ran at 41 µA, so 0.37 V dropped across each resistor, the units left saturation as ps fell, and the top band reached only 446 MHz at the window's top at ss_1v14_125c. The resistors are now 5 kΩ, which drop 0.2 V at the reference current. Shown by design runs of the ring redesign on the schematic, recorded in commit a2f471e.

Operating point lost with the larger stages
   With the switching devices six times larger, the ring bench's operating point with en low failed every stepping method at ss_1v14_125c in bands 0 and 10. The 1 µm override that holds stage 0 could not hold the larger devices, and 2 µm still failed in band 0. At 4 µm every point of bands 0, 5, 10 and 15 at both window ends converged at ss_1v14_125c and ff_1v26_m40c. Source resistors on the V-to-I's gain array also made the point marginal and were removed. Shown by design runs of the ring redesign on the schematic, recorded in commit a2f471e.

V-to-I off at the window bottom
   With the V-to-I current scaled up, x sat 45 mV above vctrl at 0.35 V at ss_1v14_125c and 95 mV at ff_1v26_m40c. The nmos pair is off there, and the pmos pair's source sat only one Vsg above vctrl, so gv could not shut the pass device. The pmos pair is now narrow and long and its nmos mirror load 4 µm long, which leaves x 6 to 27 mV above vctrl. The nmos pair's own load stays at 1 µm, because at 4 µm it left x 86 mV high at the window's top. Shown by .noise design runs of the ring redesign on the schematic, recorded in commit a2f471e.

Fixed-code drift after the resizing
   The plan aims for a drift of at most 6% from −40 to 125 °C at a fixed band and vctrl. At a given stage current the resized ring runs about 16% faster hot than cold, and the degenerated reference lifted nring to 0.76 V at ss and −40 °C, which starved the bias block's pmos copies of drain room, so the ring current stayed low when cold. Four attempts are recorded on the schematic, read by the ring bench in the preset band at vmid:

   1. The resized ring read 10.8% at ss_1v14_125c and 5.1% at tt_1v20_25c (commit 840f737).
   2. The constant-gm share halved read 9.5% and 1.7% in bands 5 and 4 (design runs, commit 840f737).
   3. Band units and their reference twice as wide with 3.3 kΩ of degeneration read 6.9% and −2.1% (design runs, commit 840f737).
   4. The constant-gm share cut to a third of that, which is kept, read +5.4%, −5.0% and −11.6% at ss_1v14_125c, tt_1v20_25c and ff_1v26_m40c (commit e10710a).

   The drift differs by 17% between corners, which no weighting of the two shares removes, and the cause of that spread is not found. On the extracted vco the ring bench reads 5.3%, 3.1% and 10.2% at ss_1v14_125c, tt_1v20_25c and ff_1v26_m40c in the whole ``.ci/run`` of f5a0e1f.

Ring slower than its schematic
   At the window's centre of bands 0, 5, 10 and 15 the extracted ring runs at 0.87 to 0.89 of its schematic without wire loads at tt_1v20_25c, 0.83 to 0.86 at ss_1v14_125c and 0.91 to 0.93 at ff_1v26_m40c. At the slow corner 400 MHz then sat 0.03 V under the window's top in the preset band, and Kvco on the lock bands fell to 201 to 283 MHz/V. The gain array was redrawn for it, as Kvco spread over the corners records. Shown by the ring bench on the extracted vco against the schematic, recorded in commit 301ae54.

Kvco spread over the corners
   The plan aims for Kvco of 240 to 400 MHz/V on the lock bands at every corner. The ring's frequency is sublinear in its current and flattens at high stage current at 1.14 V, so Kvco falls across the bands and at the slow corner, which locks three bands above the fast one. Three gain arrays are recorded, the last two drawn and measured on the extracted vco:

   1. A V-to-I gain switched with the band bits, a base of 12 units and binary steps of 1, 2, 4 and 8, read 266 to 339 MHz/V at tt and 219 MHz/V in the high bands at ss on the first ring (design runs, schematic, commit 9abf5c7).
   2. Six units a step on a base of 16 read 184 to 348 MHz/V on the lock bands at ss_1v14_125c (ring bench, extracted vco, commit 301ae54).
   3. Seven units a step on a base of 12, which is kept, reads 180 to 356 MHz/V at ss_1v14_125c, 283 to 439 at tt_1v20_25c and 309 to 476 at ff_1v26_m40c (ring bench, extracted vco, whole ``.ci/run`` of f5a0e1f).

   The filter resistor holds the crossover within the plan instead, as Crossover under its floor at the cold end of the slow corner's ramp records.

Band current settled long after en
   pll_ctrl raised en 1.0 µs after pd fell, but the stage mirror current came within 0.5% of its operating point only 4.73, 6.90 and 3.41 µs after pd at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c. The band filter's bypass was a PMOS with its gate at ground passing about 0.5 V, so it conducted weakly and the 44 pF capacitor held nring down. The bypass is now an NMOS driven by en_b, and the wait before en is 80 reference cycles (3.2 µs). Shown by the ring bench's start-up run from power-down on the schematic at commits c2c5be7 and 1e02ba2. The whole ``.ci/run`` of f5a0e1f leaves 0.69 to 1.79 µs of margin on the extracted vco.

Ring current with pd high (open)
   Before pd falls the stage mirror carries 0.28 mA in band 0 to 0.94 mA in band 15, with vctrl held at vmid through 10 kΩ. The bias block's reference is off then, but the current flows through the V-to-I and the band switches, which neither pd nor en turns off. The specification has no power-down row, and the sequencer keeps pd low in every bench run, so no figure moves. It is not mended. Shown by the ring bench's start-up run from power-down on the schematic, recorded in commit f37aabf.

Band filter drift
   The whole loop on transistors at ff_1v26_m40c ended 40 reference cycles on a static offset of about +133 ps and did not lock, and the model error read 36.3%. The band current's filter, a triode PMOS with a 6 pF MOS capacitor, carried about 10 nA of gate leakage, so nring_f sank 7.8 mV over microseconds after en and the loop tracked a slowing ring. The filter is now 100 kΩ of rppd with 44 pF of cmim, which leaks no gate current. The loop then locked, its last ten edges at +34 ps on average, with a model error of 9.8%. Shown by the loop bench on the schematic, in the whole CI run of a60b9e3 and in ``signoff sim`` at commit 3021f23.

Random jitter of the first ring
   The jitter bench put the first ring at 48.1 ps rms from 10 kHz to 12.5 MHz at tt_1v20_25c, against 15 ps. Nearly all of it came from the stage current, because a reference of a few microamperes is scaled about a hundred times into the stages and carries its relative thermal and flicker noise into the frequency. The ring was redesigned with a filtered and degenerated band current, a whole-header mirror diode and the V-to-I at twice the current. Shown by the jitter bench on the schematic, recorded in commit 4fe0e80. The whole ``.ci/run`` of f5a0e1f reads 9.2 to 12.3 ps on the extracted vco.

Kick offset read as impulse sensitivity
   The jitter bench's first estimate of the redesigned ring was 19.1 ps at tt_1v20_25c, 15.7 ps of it from the switching devices, which read −95.1 dBc/Hz at 1 MHz against about −109 dBc/Hz from a hand estimate. The kick run's fit had taken an offset that does not follow the charge for the effect of every kick, because each corner of the PWL kick source restarts the integration. Kicks now come in pairs of opposite charge at one phase, and the difference of a pair's delays cancels the offset. The bench then read 10.9 ps, 3.0 ps of it from the switching devices. Shown by ``signoff sim`` of the jitter bench at tt_1v20_25c on the schematic at commit aca7840.

Phase-frequency detector and charge pump
----------------------------------------

Reset delay spread too wide
   A reset delay of kit gates varied 1.97 times between ss and ff, so no chain of gates fits the 150 to 250 ps window, and a first resistor and capacitor version still varied 1.7 times. The delay is now an rppd ramp into a ratioed inverter that trips high, which gives 155 ps at ff_1v26_m40c and 242 ps at ss_1v14_125c. Slow process with the low supply at −40 °C still gave 260 ps in those runs, which was not mended. Shown by design runs of the pfd on the schematic, recorded in commit 9abf5c7.

Timestep too small at a reference edge
   Three of about twenty transient runs of the detector with the pump stopped with a time step too small at the detector's reset nodes. The internal nodes of the kit's two-finger nand2_2 sat above vdd and below ground there. It was replaced by nand2_1, and the transient decks that hold the detector set reltol=1e-4, with which the failing deck ran through. Shown by design runs of the pfd and pump on the schematic, recorded in commit 9abf5c7.

Faster release edges lengthened the pulse
   The shortest up or dn pulse at the pump's switches was 524 ps at tt_1v20_25c, and raising the detector's driver pull-ups from 0.5 to 1.5 µm made it 536 ps. The pulse is taken where a pair's gate signals cross, which follows the flip-flop outputs, and the larger driver gates slowed them. The drivers are now 1.2 µm or less with a smaller skew, and a 3 µm reset pull-down gives both reset pins a sharp fall. The pulse reads 390, 515 and 694 ps at ff, tt and ss. Shown by the pfd block bench on the schematic, recorded in commit 851cc2b.

Replica amplifier gain too low
   Two five-transistor amplifiers in parallel gave a gain of only 20 to 30, because the lv NMOS output conductance is about 10 µS at 30 µA even at L = 4 µm. Tracking error was ±12 mV at tt and 76 mV at the window's top at ss. The amplifier is now a folded cascode with both input pairs, and a wider cascode-bias diode brought the ss error at the window's top from 6 to 3.5 mV. Shown by design runs of the pump on the schematic, recorded in commit 9abf5c7.

Down current rose with vctrl
   The plain NMOS sink gave 16% more current at 0.9 V than at 0.35 V. A cascode biased from a replica stack now holds the sink at the ncp diode's own drain voltage, and the down current is flat within 1%. Shown by design runs of the pump on the schematic, recorded in commit 9abf5c7.

Charge error at the switch edges
   Switch gate signals crossing at mid-rail turned both switches of a pair off together, which gave 1.3 to 2 fC of error each cycle and about 1 mV of ripple. The drivers are now skewed, with a strong pull-down on the up pair and a strong pull-up on the down pair, and the output latch was removed. With matched bias the error is +0.02, +1.07 and −0.70 fC at tt, ss and ff. Dummy switches changed nothing and were removed. Shown by design runs of the pump on the schematic, recorded in commit 9abf5c7.

Pump bias currents unequal
   The pcp diode carried 9.0%, 6.5% and 13.0% more than the ncp diode at tt, ss and ff, and the pump bench stopped at ff on 11.9% mismatch. Each copy in the bias chain ran at another drain voltage than its reference, and lv channel-length modulation is strong. The copies are now cascoded, and a full-size replica stack holds the NMOS copy's drain at the ncp diode's voltage, because a stack scaled to a third by width left pcp 1.8 to 2.2% high. The diode currents agree within 0.25% at every corner. Shown by the pump bench on the schematic, recorded in commit 9abf5c7.

Icp amplifier offset
   The amplifier that forces vmid across R_cp left its node 1.7 to 2.2% above vmid, because its NMOS mirror load sat 0.25 to 0.38 V below the output. It now has an NMOS input pair with a PMOS load at the pass device's current density, and the offset is at most 0.26%. A wider input pair rang on a 1 µA step, because its larger gate lowered the loop's second pole, so the pair is 8 µm wide and the compensation capacitor 20/20 µm. Shown by design runs of the pump's bias on the schematic, recorded in commit 9abf5c7.

R_cp length
   R_cp was drawn 180 µm long at 2 µm, 90 squares or 23.3 kΩ, so Icp was 27 µA at tt and Icp·R about 0.29 V. At 160 µm (20.8 kΩ) the pump bench read 30.0 µA at tt, 25.4 µA at ss and 35.6 µA at ff. Shown by the pump bench on the schematic, recorded in commit 9abf5c7. The resistor was later lengthened to 165 µm, as Crossover over the fast corner's ramps records.

Static phase offset
   A first lock tolerance of ±50 ps failed. The pump moves 2.7 fC net in a cycle at zero phase error, most of it as the output switches turn off, so in lock fb leads ref by 94 ps at tt, 144 ps at ss and 59 ps at ff. The charge is linear in the phase error and the spur stays at −79 dBc or lower, so the pump was left as it is and the lock tolerance is ±150 ps, under one phase step. Shown by the loop bench and the pump bench's lock run on the schematic, recorded in commits 9abf5c7 and 851cc2b.

Crossover over the fast corner's ramps
   The model bench put the crossover over the 10 ms ramps at ff_1v26_m40c at 1.16 to 1.33 MHz against the plan's 0.7 to 1.3 MHz, reached in band 3 at 125 °C where the model's Kvco is 417 MHz/V. The pump's current resistor xrcp is now 165 µm long instead of 160 µm, so Icp falls by 3% at every corner. The crossover then lay at 1.13 to 1.29 MHz at ff_1v26_m40c and 0.74 to 0.92 MHz at ss_1v14_125c, with at least 53.4° of margin. Shown by ``signoff sim`` of the model bench on the schematic at commit 515feec, and on the change recorded in commit e1daec0.

Divider
-------

Miscount after reset
   div2 and div16 rose about 0.43 ns after rst_b with no clock edge at some ring frequencies, because releasing rst_b while a stage's clock was high acted as a clock edge. fb came after 7 or 8 ring edges, and the loop took the stray edge as its first feedback edge and slipped a cycle. The reset now also holds each stage's internal nodes, x low and y high, and fb rises exactly 8 falling ph0 edges after release in every run. Shown by the loop and divider benches on the schematic, recorded in commit 9abf5c7.

Loop and model
--------------

Model error over the limit at two corners
   In the whole CI run of commit 00317f6 model_error_pct read 20.2% at tt_1v20_25c and 23.5% at ss_1v14_125c against 20%, and reverting one change at a time blamed the band filter's new NMOS bypass. As en rises it leaves its channel charge on nring_f, which dipped 0.068 mV and recovered over 4.4 µs, and the model's ring table was read in that dip. A dummy NMOS of half the bypass's width on nring_f, driven by en_on, now takes up that charge, and the step fell to 0.0075 mV. The loop bench then read 13.6%, 19.0% and 9.4% at tt, ss and ff. Shown by ``signoff sim`` of the loop bench on the schematic, on the change recorded in commit 724eefd.

Model's ring without the tuning path's lag
   After a phase step the model's first correction was larger than the transistors', 221 ps against 165 ps at tt_1v20_25c. A 10 mV step of vctrl moved the ring's phase 8.1 ns later than an instant answer would, because the V-to-I amplifier and its mirrors form a pole near 20 MHz that the model lacked. The model's ring now follows vctrl through a first-order lag of the measured time constant (tuning_delay), which costs 2.4° to 3.7° of margin. Shown by a hand run of the ring-side deck and ``signoff sim`` of the loop bench on the schematic, on the change recorded in commit 724eefd.

Model agreement at the slow corner on the extracted vco
   In the whole ``.ci/run`` of commit 4745aff model_error_pct read 34.9% at ss_1v14_125c against 20%. The ring-side points behind the model's table had been read while the ring still settled after en, which misread a point by hundreds of ppm, and the model lacked the 1.34 fC that the pump's switches put on the filter each comparison. The points are now read 40 to 100 ns after en under a 49.62 ps step, and the model adds the switching charge (pump_switch_charge). The row then read 5.6%, 10.4% and 11.7% at ss, tt and ff, and the ring's slow drift after en remains outside the model. Shown by ``signoff sim`` of the loop bench on the extracted vco at commit ea9466d.

Crossover under its floor at the cold end of the slow corner's ramp
   With the gain array at seven units a step on a base of 12, the model bench's crossover over the 10 ms ramps fell to 0.697 MHz at ss_1v14_125c against the plan's 0.7 MHz, where band 6 flattens at −40 °C. The fast corner's highest was 1.244 MHz, 4% under the plan's top. The filter resistor is now 43 squares of rppd instead of 41.5 at the same width, and the crossover reads 0.714 to 1.276 MHz over the corners with at least 51.1°. Shown by the model bench on the extracted vco, in the whole ``.ci/run`` of 4745aff for the case and in ``signoff sim`` of commit 40601a8 for the fix.

Model's step response one ring cycle early
   The loop bench's first comparison of the model with the whole transistor run at tt_1v20_25c read a model error of 124%. The model's divider counted a change of the ring's cycle count that it saw at time zero, so its first divided interval was 15 ring cycles instead of 16. The divider now counts only the cycles since its last update, and the step case starts it on exactly the given phase error. The same trace then gave 3.6%, recomputed outside the bench. Shown by the loop bench on the schematic and the model, recorded in commits ecb0502 and ca7111f.

Pfd outputs set late
   The model's pfd first set and cleared each output in one process, with a delayed assignment for the clear. Verilator then set up and dn only after the reset-to-output time as well, 0.32 ns late at tt, and the step case's first phase error came 18 ps short of the 3 ns asked for. The clear now reaches the flops through its own delayed signal, and the first phase error of the step case is exact for errors of −15 to +3 ns. Shown by a debug trace of the model's step case, recorded in commit cf6d42e.

Bias fault not caught by the ramps
   With the bias block's constant-gm share planted 36 times too large, the drift at ss_1v14_125c grew from 5.7% to 15.5%, yet the model's ramps held lock with vctrl outside the window, because the model extended every band one table step beyond the measured points. A band now holds its end frequency beyond them. In the whole CI run of ecd690f the fault was still missed, because a ramp that lost lock left its band's table and stopped the model bench, which gives its rows no value. The bench now prints the ramps' loop figures only when neither ramp lost lock, slipped or changed band. Shown by the model bench at ss_1v14_125c on the schematic under the planted fault, recorded in commits 61281aa and 682effd.

Lane and phase steps
--------------------

Lane input buffer mismatch
   The first phase_steps run at ss_1v14_125c with the kit's mismatch models showed the lane's input buffer, 0.5/1 µm at 0.13 µm, adding 5.2 ps rms to the steps against the 1.5 ps of the matching budget. Its pull-down sets the firing edge, and at minimum length the kit's 2 nm length spread acts on it, so three times the width still gave 2.8 ps. The buffer is now 3/2 µm at 0.26 µm and reads 1.50 ps. A 4/2 µm buffer at 0.35 µm read 1.30 ps but loaded the tap buffer too much. Shown by the phase_steps bench, sample 1, on the schematic, recorded in commit 3ab5e16.

Phase steps out of range on the schematic ring
   Over its 20 mismatch samples at ss_1v14_125c the phase_steps bench read 120.6 to 186.2 ps against 156 ± 20 ps, though without mismatch the steps lie within 0.23 ps of each other. The stages gave 4.9 ps rms a step, 3.9 ps of it alternating in sign, which fits alternate stages' rising edges running as two chains tied only by each stage's quarter-size cross-coupled pair, and the tap buffers gave 7.3 ps. The stages' coupling and the tap buffers were sized for matching in the ring's redesign. Shown by the phase_steps bench on the schematic, recorded in commit 4f7c1ce. The whole ``.ci/run`` of f5a0e1f reads 146.9 to 166.1 ps over the 20 samples on the extracted vco.

Logic
-----

Frequency counter too slow for div2
   With a single 9-bit saturating counter on div2, the first flow run missed setup by 0.222 ns at the slow Liberty corner with the 5% derate, from counter[3] through the increment back into the counter. The count is now a 2-bit prescaler, a 3-bit middle part and a 4-bit upper part with carries through flops, and the word is held two edges later. Setup slack then read +0.493 ns. Shown by ``flow/run.sh`` on the RTL of commit d73c5af for the case, and by the flow bench at commit c6f8340 for the fix.

Drawn vco
---------

The layout notes come from signoff's drc, lvs and pex on a trial configuration of kind analog that lists the vco alone, with its layout from ``make layout``.

Metal2 straps on one-micrometre fingers
   Each device's straps were first 0.3 of the finger width tall, and at least 0.26 µm. On the 1 µm fingers of the band switches that gave two straps 0.3 µm tall and 0.2 µm apart, which drc found in the bias column (M2.b). Straps on fingers under 1.5 µm are now 0.26 µm tall. Shown by drc on the trial configuration, recorded in commit b1ddf30.

Latch-up distance
   A stage drawn alone failed LU.a on its right half, because its tie column is on its left, and the ties past the last stage mend both the array and the stage alone. The bias column failed LU.a across the 33 µm of the V-to-I pass device, whose second tie lay beyond the track band, and the gain array of 17 units with ties only at its ends failed LU.b. The second tie of a column now sits next to its widest device, and the gain array has a tie between its eighth and ninth units. Shown by drc on the trial configuration, recorded in commit b1ddf30.

Notch at a tie
   The Metal1 from a stage's supply strap to its tie column stopped at the tie's edge, while the tap PCell's own Metal1 starts 0.16 µm inside it, which left a notch (M1.b). The joining Metal1 now reaches 0.5 µm into the tie. Shown by drc on the trial configuration, recorded in commit b1ddf30.

Via endcaps
   A track that ended at the edge of a 0.26 µm strap covered its Via2 by only 0.035 µm at the end, and the jumpers from the ring's supply lines to the bus ended at their Via3, where M3.c1 and V3.c1 ask for 0.05 µm. Every track now runs 0.15 µm past the centre of its last via. The first via arrays on the 3 µm supply lines used the 0.22 µm spacing and failed V3.b1, which asks for a wider spacing in arrays larger than three by three, so such arrays now use 0.29 µm. Shown by drc on the trial configuration, recorded in commits b1ddf30 and b17d55f.

Resistor with bends
   The kit's rppd PCell raises an UnboundLocalError for any bend count above 0 and draws one head only. The long resistors are therefore straight pieces in series. xrfilter is 4 × 48 µm, xrv 4 × 48.25 µm, xrlift 6 × 55.5 µm, and xrntail and xrpref 2 × 19 µm. LVS merges the pieces, and each joint adds a pair of contact heads to the resistance. Shown by lvs on the trial configuration, recorded in commit b1ddf30.

Ring wiring heavy and uneven
   With the links in a channel above the ring, every q and qb carried 80 to 87 fF of extracted wiring against the schematic's estimate of 16 fF, and the tap wires ph8 to ph15 carried 2.7 fF more than ph0 to ph7. The links climbed past the starving devices, and links of neighbouring pairs ran side by side over unequal lengths. The links now run in the gap between the stage's halves, with a track on each side for shared nets and a grounded line between pairs. Every ring node carries 71.9 to 72.5 fF and every tap wire 32.3 to 32.5 fF. Shown by pex on the trial configuration, recorded in commit b1ddf30.

Supply wiring too narrow
   The first drawing carried each stage's current of about 1 mA on 0.2 µm Metal3 tracks through single vias, and through 0.6 µm pins with one via a level. In an rc extraction at tt with every stage at its balanced point, about 18 mA in all, each stage's supply sat near 1.00 V and its ground near 0.20 V. The ring's tracks are now 0.5 µm wide with full via columns, the supply lines and pins 3 µm with via arrays, and a TopMetal1 rail 20 µm wide crosses each half of the ring. The stages' supplies then read 1.171 to 1.179 V. Shown by hand operating points on signoff's rc pex, recorded in commits b17d55f and e48aac3.

Ideal elements in the schematic
   lvs refused spice/vco.spice, because the schematic held its estimated wire loads as 55 ideal capacitors. Against a copy without them the layout matched with 245 devices and 25 ports. The wire loads left the vco's schematic in commit 029590e, when the drawn layout was merged into both configurations. Shown by lvs on the trial configuration, recorded in commit b1ddf30.

Enable released out of order
   The first drawn vco latched with q equal to qb in every stage after en rose, in 11 of the 24 start-up cases at ss_1v14_125c and 7 at tt_1v20_25c. en_b and en_on came from small inverters against 244 and 187 fF of wiring, so at ss_1v14_125c en_b fell 1.6 ns and en_on rose 3.5 ns after en, and stage 0's pmos switch released q0 while the override still held qb0 high. The driver is now an inverter that squares en and two matched paths, with en_on 30 to 60 ps ahead of en_b. Shown by hand runs of the ring bench's start-up deck on the extracted vco, recorded in commit e1d3ce6. In the whole ``.ci/run`` of 4745aff every bench started the ring at every corner.

Enable driver at the top of the bias columns
   The new driver was first drawn at the top of the bias columns. Its inner nets ran down the columns' tracks and carried 90 to 100 fF each, and en ran beside en_x for 30.6 fF, so as en_x fell it held en near 0.9 V and en_b still fell 1.16 ns after en at ss_1v14_125c. The driver and the band filter's bypass now sit at the foot of the columns, with en between en_y and en_on, which switch with it. The inner nets carry 44 to 56 fF and en_b falls 0.68 ns after en. Shown by pex and hand start-up runs on the extracted vco, recorded in commit e1d3ce6.

Bench cost
----------

Long run no cheaper without the ring (not mended)
   The lane bench took 19.7 CPU minutes at tt_1v20_25c, 17.8 of them in its long run of the ring and one lane, with 17,282 Newton iterations over 120.2 ns and 93% of their time in device evaluation of the lane's 4,546 devices. Three attempts were measured on a branch of the bench at tt_1v20_25c on the schematic:

   1. The ring replaced by sources that replay one measured cycle of each tap took 17,266 iterations against 17,339, so the ring adds devices but no iterations.
   2. The step cap raised from 45 to 90 ps with trtol=20 took the first 12 ns from 1,758 to 1,409 iterations, because the iterations follow the switching of the lane's tap inputs and not the step count.
   3. Looser tolerances on the same window (vntol, abstol, reltol=1e-2 and rshunt) took 1,676 to 1,768 iterations.

   Every lane device is simulated at every time point, so the run cannot reach 10 CPU minutes on this schedule, and the bench stays as it was. Shown by ``signoff sim`` at commit 6adc0d5 and the branch runs recorded in commit c62b03d.

Crossings of the operating range
--------------------------------

These were found by ``make crossings`` on commit 0de52bc, on the extracted vco with the other blocks as schematics. None is mended yet. The runs are described in the document Crossings of the operating range.

Start-up judged off frequency at slow and cold
   At ss_1v14_m40c the ring bench's ring_startup row read 0. The ring started within the check's 3 ns of en in every case, but in band 0 with vctrl at the window's bottom it ran at 71.3 MHz over the three judged cycles, 2.1% above the 69.85 MHz of the bench's own tuning run, against the check's 2% tolerance. Both en pulses of that case failed so. Whether the start-up deck's bias or its time step sets the difference has not been traced. Shown by the ring bench at ss_1v14_m40c.

Band current still settling when en rises at slow and cold
   At ss_1v14_m40c the vco's supply current settled 5.41 µs after pd fell in band 0, and 4.86 µs in band 15, against the sequencer's wait of 80 reference cycles (3.2 µs), so enable_margin_us read −2.21. It was 1.77 µs at ss_1v14_125c_rc_bcs. The cause is not traced, and the bias block charging the band reference's 44 pF from its reference current, as at the sign-off corners, is the first candidate. Shown by the ring bench at ss_1v14_m40c.

Hold shorter than the plate's settling at slow and cold
   At ss_1v14_m40c the C1 plate took 8.59 µs in hold to come within 5 mV of vmid from a window end, against the sequencer's hold of 150 reference cycles (6 µs), so the loop would close on a plate still off vmid and step the ring. The cause is not traced, and the hold switch's drive at 1.14 V with the cold slow threshold is the first candidate. Shown by the pump bench at ss_1v14_m40c on the schematic.

Loop gain high at fast and hot on the low supply
   At ff_1v14_125c Kvco on the lock bands reached 558 MHz/V against the plan's 400, and the model bench put the crossover at 1.316 MHz with 46.6° of margin at lock against the plan's 50°. The transistor loop locked there, and its comparison read 1.290 MHz and 46.8°. At ff_1v26_m40c_rc_wcs the crossover reached 1.318 MHz over the ramps with 47.9°, and at ss_1v14_m40c it fell to 0.697 MHz. The fixed-code drift read 12.6% at ff_1v26_m40c_rc_wcs and 8.5% at ff_1v14_125c. The filter resistor was set on the sign-off corners. Shown by the ring, model and loop benches at those crossings.

Out of reach
------------

No row of the specification is missed at the sign-off corners. In the whole ``.ci/run`` of f5a0e1f both configurations, saunter_tick and vco, ended in SIGNOFF PASS. The stretch row random_jitter_stretch read 12.3 ps at ss_1v14_125c against 12 ps, and a stretch row gates nothing.

Two aims in signoff/pending have three or more recorded attempts: the ring's fixed-code drift (ring-drift) and the Kvco spread (kvco-spread). The CI budget (ci-budget) has three recorded attempts on the lane bench's long run, which cut its Newton iterations by a fifth at most and left the bench as it was, so it has no attempt at the whole budget to record. These are aims of the plan, not rows of the specification, so signoff's out_of_reach key, which belongs to a row, does not apply to them today. Should an aim become a row, its record list would read as below, one line an attempt with its best figure. The drift's first recorded line, the resized ring before any change aimed at the drift, is its starting point and is left out. The supply pushing and the crossings' findings have no recorded attempt yet.

::

   # ring-drift, plan's aim at most 6% from -40 to 125 C
   out_of_reach = [
       "constant-gm share halved: 9.5% at ss_1v14_125c, 1.7% at tt_1v20_25c (ring bench, schematic, 840f737)",
       "band units and reference twice as wide, 3.3 kohm: 6.9% at ss_1v14_125c, -2.1% at tt_1v20_25c (ring bench, schematic, 840f737)",
       "constant-gm share a third: 5.3%, 3.1% and 10.2% at ss, tt and ff (ring bench, extracted vco, .ci/run of f5a0e1f)",
   ]

::

   # kvco-spread, plan's aim 240 to 400 MHz/V on the lock bands
   out_of_reach = [
       "gain switched with the bands, base 12, steps 1, 2, 4, 8: 266 to 339 MHz/V at tt, 219 at ss (design runs, schematic, 9abf5c7)",
       "six units a step on a base of 16: 184 to 348 MHz/V at ss_1v14_125c (ring bench, extracted vco, 301ae54)",
       "seven units a step on a base of 12: 180 to 356 at ss, 283 to 439 at tt, 309 to 476 at ff (ring bench, extracted vco, .ci/run of f5a0e1f)",
   ]
