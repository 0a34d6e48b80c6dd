Operating conditions
--------------------

The IP works from one 1.2 V supply and a 25 MHz reference over the junction temperature range below. The sign-off corners and the crossings below lie within these conditions.

===========================  =======  =======  =======  ======
Condition                    Minimum  Typical  Maximum  Unit
===========================  =======  =======  =======  ======
Supply, vdd and VDD          1.14     1.20     1.26     V
Junction temperature         −40      25       125      °C
Reference frequency          \        25       \        MHz
Reference duty cycle         \        50       \        %
Reference phase noise floor  \        \        −150     dBc/Hz
===========================  =======  =======  =======  ======

The PLL multiplies the reference by 16, so Δ and every lane frequency scale with it. The random-jitter estimate takes the reference's phase noise as a flat floor of −150 dBc/Hz. The ring's frequency follows the supply, so ripple on vdd adds jitter to the random jitter. The ripple that this allows is given with the supply pushing figures.

Drive and loads
~~~~~~~~~~~~~~~

Each lane buffers every tap at its own input, so every tap carries exactly four lane input buffers whether or not a lane runs. The ring's bands, tuning and phase steps were measured with that load, and all four lanes must be connected. The benches drive and load the IP as follows.

==============================  ======================================================================
Input or load                   As the benches drive or load it
==============================  ======================================================================
ref                             0 to vdd with 80 ps edges through 2 kΩ, and 20 fF of wire at the pin
each tap, ph0 to ph15           the input buffers of all four lanes, each with 10 fF of estimated wire
lane_clk[n]                     a kit buffer (sg13g2_buf_4) and 5 fF of estimated wire
lane f0 to f15, p0 to p3, load  0 to vdd through 2 kΩ, the words set 0.5 ns before their load toggle
lane rst_b                      a kit flop (sg13g2_dfrbpq_1) clocked as ph8 rises
==============================  ======================================================================

Corners
~~~~~~~

Every row is signed off at three corners of process, supply, temperature and passives. The phase-step rows add 20 fixed-seed mismatch samples at ss_1v14_125c.

============  ===========  ======  ===========  ========================
Corner        Transistors  Supply  Temperature  Resistors and capacitors
============  ===========  ======  ===========  ========================
tt_1v20_25c   tt           1.20 V  25 °C        typical
ss_1v14_125c  ss           1.14 V  125 °C       wcs
ff_1v26_m40c  ff           1.26 V  −40 °C       bcs
============  ===========  ======  ===========  ========================

The supply and temperature ranges also allow the crossings below, at which each block's shortest bench and the model were run once outside CI on commit 0de52bc (the whole loop on transistors ran at ff_1v14_125c). Every row was met at every crossing except ring_startup at ss_1v14_m40c. There the ring started within 3 ns of en in all 24 cases, but in band 0 at the window's bottom it ran 2.1% away from the bench's own tuning run, against the check's 2%.

===================  ===========  ======  ===========  ========================  ============
Crossing             Transistors  Supply  Temperature  Resistors and capacitors  Rows missed
===================  ===========  ======  ===========  ========================  ============
ss_1v14_m40c         ss           1.14 V  −40 °C       wcs                       ring_startup
ff_1v14_125c         ff           1.14 V  125 °C       bcs                       none
ff_1v26_m40c_rc_wcs  ff           1.26 V  −40 °C       wcs                       none
ss_1v14_125c_rc_bcs  ss           1.14 V  125 °C       bcs                       none
===================  ===========  ======  ===========  ========================  ============

At ss_1v14_m40c the band current took 5.41 µs to settle after pd fell, against the sequencer's 3.2 µs wait before en, and the C1 plate took 8.59 µs to come within 5 mV of vmid, against its 6 µs hold. At ff_1v14_125c the model's crossover reached 1.316 MHz with 46.6° of phase margin at lock. No row covers these three, and none is mended yet. A datasheet minimum or maximum spans the sign-off corners and the crossings.

Process
~~~~~~~

The IP is designed on IHP SG13G2 (the ihp-sg13g2 PDK) at 1.2 V. It uses the kit's low-voltage MOS devices, rppd and cap_cmim, and no HBT, varactor or thick-oxide device.

===============  =======================================  ========================================================================
Device           Kit name                                 Used in
===============  =======================================  ========================================================================
MOS transistors  sg13_lv_nmos, sg13_lv_pmos               every analog block
Resistors        rppd, 260 Ω/sq (234 at bcs, 286 at wcs)  bias, pfd reset delay, loop filter, vco band DAC, V-to-I and band filter
Capacitors       cap_cmim, 1.5 fF/µm² ± 10%               loop filter, pump dump node, vco band filter
Standard cells   sg13g2_* from their transistor netlists  pfd flip-flops, lane pipeline and latches
===============  =======================================  ========================================================================

``pll_ctrl`` is placed and routed by the kit's stock OpenROAD flow and timed at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5% derate, which enclose the operating range.
