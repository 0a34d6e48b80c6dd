Fractional FREQ
---------------

A lane places every edge on a ring tap, so it can make an interval of FREQ·Δ only when FREQ is a whole number. With FREQ = n + r, each interval between two lane edges (rise to fall, or fall to rise) is n·Δ, or (n + 1)·Δ when the accumulator's fraction carries. The fraction carries on a share r of the steps, in the order that the accumulator gives, so the mean interval is exactly FREQ·Δ and the mean frequency exactly 1/(2·FREQ·Δ). Each interval deviates from FREQ·Δ by −r·Δ or by (1 − r)·Δ.

======================================  ========================================================
Figure, FREQ = n + r                    Value
======================================  ========================================================
Interval between two lane edges         n·Δ or (n + 1)·Δ, mean FREQ·Δ
Its deviation from FREQ·Δ               −r·Δ or (1 − r)·Δ
Deviation, peak to peak                 Δ (156.25 ps) for r > 0
Deviation, rms                          Δ·√(r − r²), at most Δ/2 (78.1 ps) at r = 1/2
Edge time against the grid of FREQ·Δ    between −Δ and 0, spread 1 − 1/q of Δ for r = p/q
Period, rise to rise, against 2·FREQ·Δ  Δ peak to peak and Δ·√(s − s²) rms, s the fraction of 2r
======================================  ========================================================

Edge k lies (k·FREQ − frac(k·r))·Δ after edge 0, so every edge comes early against the ideal grid by less than Δ, and the error never accumulates. The rising edges alone, one a lane period, deviate by Δ peak to peak unless 2r is a whole number. At r = 1/2 every period is exactly 2·FREQ·Δ, made of a high phase of n·Δ and a low phase of (n + 1)·Δ.

The deviation is deterministic and periodic. With r = p/q in lowest terms (q a power of 2, at most 4096) the pattern repeats every q edges. Sampled at the edges, the time error is a sawtooth in k·r, so it holds tones at m·r times the edge rate (m = 1, 2, ...), taken modulo the edge rate, which is twice the lane frequency. At FREQ = 10.375 the lane runs at 308.43 MHz and the first tone lies at 231.33 MHz. This jitter is never random and is not part of the random_jitter row, which covers device noise at a tap. At a fractional FREQ the lane clock carries both, the fixed pattern on top of the random jitter.

Measured in the model
~~~~~~~~~~~~~~~~~~~~~

The figure and the table come from the real-number model's lane case on the parameter file that the model bench wrote at tt_1v20_25c in the release run of commit a50b7a5 (the same file as in the CI run of commit f5a0e1f). The loop locks, lane 0 leaves reset with PHASE = 0, and 513 edges (512 intervals) are traced at each FREQ = 10 + r. Δ is the mean period of the model ring's ph0 over 16 in the same trace, 156.247 ps. The peak to peak and rms are those of the intervals less their mean, in units of Δ. The grid spread is that of the edge times about the ideal grid of FREQ·Δ from edge 0, measured in the ring's own phase. The period rms is that of the rise-to-rise periods.

=========  ======  ============  =====  ===========  ===========  ==========
FREQ       r       Peak to peak  rms    Δ·√(r − r²)  Grid spread  Period rms
=========  ======  ============  =====  ===========  ===========  ==========
10         0.0000  0.001         0.000  0.000        0.0000       0.000
10.100098  0.1001  1.001         0.299  0.300        0.9497       0.399
10.125     0.1250  1.001         0.331  0.331        0.8750       0.433
10.25      0.2500  1.001         0.433  0.433        0.7500       0.500
10.300049  0.3000  1.001         0.458  0.458        0.9246       0.490
10.375     0.3750  1.001         0.484  0.484        0.8750       0.433
10.5       0.5000  1.001         0.500  0.500        0.5001       0.000
10.625     0.6250  1.001         0.484  0.484        0.8750       0.433
10.699951  0.7000  1.001         0.459  0.458        0.9995       0.490
10.75      0.7500  1.001         0.433  0.433        0.7500       0.500
10.875     0.8750  1.001         0.331  0.331        0.8750       0.433
10.899902  0.8999  1.001         0.302  0.300        0.9990       0.402
=========  ======  ============  =====  ===========  ===========  ==========

The model's intervals deviate by 0.001 Δ (0.16 ps) at r = 0 too, which is its loop's own ripple in lock. The rms differs from Δ·√(r − r²) by up to 0.002 Δ where the 512 intervals hold only part of a pattern that repeats every 4096 edges. The figure is made by ``python3 doc/plots/fractional.py build/model/pll_model PARAMETERS doc/plots/fractional.png RUN``.

.. figure:: plots/fractional.png

   Deterministic deviation of the lane clock's edge intervals against the fraction r of FREQ = 10 + r (top), and the deviation of each interval after reset at FREQ = 10.375 (bottom). Real-number model on the model bench's parameters at tt_1v20_25c, signoff run --release of commit a50b7a5 (make plots).

On transistors
~~~~~~~~~~~~~~

The transistor lane places its edges on the same taps, which the misplaced_edges row checks against the accumulator at every corner, so its fractional pattern is the one above. Its clock rises later than its selected tap by 592 ps at tt_1v20_25c (822 ps at ss_1v14_125c, 431 ps at ff_1v26_m40c) and falls later by 673 ps (934 ps, 484 ps), as the lane bench's log of the same CI run shows. The high phase is therefore longer than the low phase by 53 to 112 ps at every FREQ. That is a fixed duty-cycle offset, not jitter, and it leaves the rise-to-rise period unchanged.
