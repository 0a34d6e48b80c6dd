FREQ and PHASE programming
--------------------------

Each lane turns its FREQ word into a clock of period 2·FREQ·Δ and its PHASE word into a delay of PHASE·Δ. The words are written into registers of ``pll_ctrl`` and passed to a lane when a load is requested.

Output frequency
~~~~~~~~~~~~~~~~

FREQ has 4 integer and 12 fraction bits and must lie from 0x7800 (7.5) to 0xffff (15.99976). In lock Δ = 156.25 ps, 1/256 of the reference period, and the lane clock runs at

    f = 1 / (2·FREQ·Δ) = 3.2 GHz / FREQ.

One LSB of FREQ (2^−12) moves the lane clock by df = f·2^−12 / FREQ, lower for a larger FREQ.

==========  ======  ===========  ========  ===============  =========
FREQ        Word    Lane clock   Period    Step of one LSB  Step, ppm
==========  ======  ===========  ========  ===============  =========
7.5         0x7800  426.667 MHz  2.344 ns  13.89 kHz        32.6
8           0x8000  400.000 MHz  2.500 ns  12.21 kHz        30.5
10          0xa000  320.000 MHz  3.125 ns  7.81 kHz         24.4
12 (reset)  0xc000  266.667 MHz  3.750 ns  5.43 kHz         20.3
15.99976    0xffff  200.003 MHz  5.000 ns  3.05 kHz         15.3
==========  ======  ===========  ========  ===============  =========

A FREQ with a fraction gives the right mean frequency with a deterministic edge jitter of Δ peak to peak (see Fractional FREQ).

Register map
~~~~~~~~~~~~

A write takes effect on the rising ref edge at which reg_write is high. reg_read shows the register at reg_address combinationally. Unused bits read 0, and addresses 0xc to 0xf read 0 and ignore writes.

==========  ================  ====  ======  ======  ================================================================================
Address     Name              Bits  Access  Reset   Function
==========  ================  ====  ======  ======  ================================================================================
0x0         STATUS            0     R       0       locked
\                             1     R/W1C   0       lol, writing 1 clears it
\                             2     R       0       cal_fail
\                             3     R       0       ring_dead, the search stopped on a zero count
\                             7:4   R       8       band in use
0x1         CONTROL           0     R/W     0       manual, the next calibration skips the search and takes bits 7:4
\                             1     W       \       recalibrate, writing 1 starts a calibration from a closed loop or after cal_fail
\                             7:4   R/W     8       band of a manual calibration
0x2         COUNT             8:0   R       0       last frequency count, div2 edges in 16 reference cycles (128 at 400 MHz)
0x3         LOAD              3:0   W       \       writing 1 to bit n requests a load of lane n
\                             3:0   R       0       load toggles as driven
\                             7:4   R       0       bit 4 + n is high while lane n has a load pending or in progress
0x4 to 0x7  FREQ0 to FREQ3    15:0  R/W     0xc000  FREQ of lane n at address 0x4 + n
0x8 to 0xb  PHASE0 to PHASE3  3:0   R/W     0       PHASE of lane n at address 0x8 + n
==========  ================  ====  ======  ======  ================================================================================

A write to CONTROL sets manual and the band together, so a recalibration must write both as wanted. A recalibration is ignored while a calibration runs. A manual calibration holds vctrl at vmid on the given band for 150 reference cycles and then closes the loop.

Loading FREQ and PHASE
~~~~~~~~~~~~~~~~~~~~~~

Writes to FREQn and PHASEn change only the registers. A load request passes both words to lane n at once, and the lane takes them on the next change of its load input.

==============  ========================================================================
Reference edge  Register block
==============  ========================================================================
k               LOAD is written with bit n set, and bit 4 + n reads 1
k + 1           freq[n] and phase[n] take the FREQn and PHASEn registers
k + 2           load[n] toggles
k + 5           the earliest edge at which a further load of lane n can change the words
==============  ========================================================================

The words stay unchanged for three reference cycles after the toggle, and a request made meanwhile waits. The lane samples load on a rise of its clock (an edge of path A) and again on the following fall. Its word latches then open on the next rise and close on the fall after it, so the words are copied in the high phase of that lane period. The copy therefore ends within three lane periods of the toggle, which the three reference cycles cover for a lane period of up to 40 ns. The new FREQ and PHASE set the interval that starts at the sixth lane edge after the copying rise, and every later one. The misplaced_edges and runt_pulses rows check on transistors that no FREQ or PHASE change puts an edge off its tap or makes a runt pulse.

While rst_b is low the lane copies its words directly. Its first edge after reset is a rise of lane_clk that follows the first rise of the selected tap, tap PHASE, after rst_b rises. Later edges follow the accumulator from a zero fraction. The lane bench releases reset with PHASE = 0.

Edge sequence
~~~~~~~~~~~~~

Edge j + 1 follows edge j by the integer part of FREQ plus the carry of the fraction, in taps, so the accumulator acc(j + 1) = acc(j) + FREQ, taken modulo 16, names the tap of every edge. Path A fires the even edges, which are the rises of lane_clk, and path B the odd ones, its falls. At FREQ = 12.25 (0xc400) and PHASE = 0 the first six edges after reset fall on taps 0, 12, 8, 4, 1 and 13. The lane_ticks row checks this on transistors at every corner.

===============  ====  =====  ====  =====  ====  =====
Edge             0     1      2     3      4     5
===============  ====  =====  ====  =====  ====  =====
Accumulator (Δ)  0     12.25  24.5  36.75  49    61.25
Tap              0     12     8     4      1     13
Lane clock       rise  fall   rise  fall   rise  fall
===============  ====  =====  ====  =====  ====  =====

PHASE moves
~~~~~~~~~~~

A new PHASE moves the lane by the difference of the new and the old word, one tap a step. The shift is exactly (new − old)·Δ, with its sign, and never wraps, so PHASE 15 to 0 moves the lane 15 taps earlier. A step can move later only when its interval is at most 15 taps and earlier only when it is at least 8, so every interval stays within 7 to 16 taps. A step is one lane edge, and the moves start with the first step that uses the new word. The number of steps that a change of k taps takes depends on FREQ = n + r.

==============  =======================  =============================
FREQ            PHASE up by k (later)    PHASE down by k (earlier)
==============  =======================  =============================
7.5 to 7.99976  k steps                  about k / r steps, at most 2k
8 to 14.99976   k steps                  k steps
15 to 15.99976  about k / (1 − r) steps  k steps
==============  =======================  =============================

From 8 to 14.99976 every step can move either way. Below 8 only the steps whose fraction carries can move earlier, and from 15 up only those whose fraction does not carry can move later. At 0xffff that is one step in 4096, so each tap of a later move takes about 10 µs. The lane_phase_shift row checks on transistors that every PHASE change moves the lane by exactly the change of the word.
