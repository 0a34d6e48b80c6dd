Saunter-tick datasheet
======================

Saunter-tick is the receive clocking of a four-lane 400 Mb/s serial PHY on IHP SG13G2 at 1.2 V. A charge-pump PLL locks an 8-stage differential current-starved ring to 400 MHz from a 25 MHz reference, and the ring's 16 phases, Δ = 156.25 ps apart, feed four flying-adder lane synthesizers. Each lane turns its FREQ word into a clock of period 2·FREQ·Δ and its PHASE word into a sampling phase in steps of Δ. The control logic (``pll_ctrl``) powers the loop up, searches the ring's band, closes the loop, flags lock and loss of lock, and holds the lanes' words.

The analog blocks are hand-written SPICE on sg13_lv devices, with the kit's rppd and cap_cmim in the loop filter, the bias and the band DAC's filter. The vco (ring, band DAC, V-to-I and tap buffers) is drawn and extracted. The other analog blocks are delivered as schematics, simulated with junction areas and estimated wire loads, and the logic as synthesisable SystemVerilog that passes the kit's stock OpenROAD flow.

Features
--------

- 400 MHz from a 25 MHz reference (N = 16), loop bandwidth about 1 MHz, second-order filter on chip
- 16 ring phases Δ = 156.25 ps apart, 4-bit band DAC set by a binary band search at start-up
- Four lane clocks from 200 to 427 MHz, FREQ of 4 integer and 12 fractional bits from 7.5 to 15.999, frequency step 30 ppm near 400 MHz and 15 ppm near 200 MHz
- PHASE of 4 bits in steps of Δ, applied one Δ per edge, with no runt pulse across a FREQ or PHASE change
- Lock within 15 µs of reset release, band search included, and lock held without a band change through a 10 ms ramp across −40 to 125 °C
- Lock, sticky loss-of-lock and calibration-failure flags, and a register port on the 25 MHz reference clock
- 1.2 V ±5%, −40 to 125 °C junction, at most 35 mW for the loop and one lane at the typical corner

Block diagram
-------------

::

   ref 25 MHz ──► pfd ──► charge_pump ──► vctrl ──┬── loop_filter (R, C1, C2)
                   ▲                               └──► vco: band DAC, V-to-I, 8 starved stages, 16 tap buffers
                   │ fb                                    │ ph0 … ph15
                divider ◄── ph0 ◄─────────────────────────┤
                (÷16, div2)                                ├──► lane 0 ──► lane_clk0
                                                           ├──► lane 1 ──► lane_clk1
      bias ──► nring, ncp, pcp, vmid                       ├──► lane 2 ──► lane_clk2
      band[3:0], hold, pd, en (from pll_ctrl)              └──► lane 3 ──► lane_clk3
      FREQ, PHASE, load ──► each lane (each lane buffers every tap at its own input)

The divider's div2 output clocks the band search's frequency counter in ``pll_ctrl``, and its div16 output is fb.

%% part pins

%% part conditions

Electrical characteristics
--------------------------

Every row of the specification and the project's own rows are listed below with their limits. The minimum and maximum of a row are taken over the sign-off corners (tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c) and the crossings of the operating range together (design review, U5), unless the range column says otherwise. The typical value is the one at tt_1v20_25c. Each extreme names the corner or sample and the run that gave it.

%% table rows

%% table characteristics

The source column states what was simulated. In every transistor bench the vco is the drawn one, extracted by Magic with its parallel fingers merged, and the other blocks are schematics. signoff's own tables call these rows "met on the schematic", because the extracted vco is brought in by the project's netlist. Model rows come from the real-number model, whose parameters the model bench measures at the same corner from block runs. The random jitter rows are estimates from simulated sensitivities and device noise, not from a noisy transient. A stretch row gates nothing. A row missed at a crossing is kept in ``signoff/pending`` under the key given in its status. The divider bench searches up to three times the ring's band 15 at vctrl = vdd and stops there, so divider_range is a lower bound.

%% table extremes

At the crossings the model rows come from the model bench of the crossings' commit, which read its lock band from its own coarse rows and carried no pump switching charge.

Loop
----

The loop parameters at each sign-off corner are listed below. The jitter bench reads the pump current at the lock point, the filter as netlisted at its corner and Kvco at its lock point, and computes the crossover and margin from them with the pump's sampling lag. The model bench gives them at lock and over both 10 ms temperature ramps, and the loop bench's comparison gives them at its start point. Jitter figures are estimates from simulated sensitivities and device noise, integrated from 10 kHz to 12.5 MHz, with the reference at a stated floor of −150 dBc/Hz.

%% table loop

%% part design

%% part programming

%% part fractional

Select margin
-------------

The select_margin row is the slack of a lane's select path at FREQ = 7.5 as a share of its FREQ·Δ window (1.172 ns), as the specification words it. At FREQ = 7.5 the edges alternate 7Δ and 8Δ apart, so the binding interval is 7Δ (1.094 ns), and the table gives the same settle time against it. With m the row's share, the settle time is (1 − m)·7.5Δ and the share of 7Δ is 1 − settle/(7Δ). The settle time is the lane bench's own select_settle_ps at the sign-off corners, which must agree with the row, and is taken from the row at the crossings. The design review (review of the logic, model and corners landing) quotes the share of 7Δ at ss from an earlier stage of the design, and the table gives the current one.

%% table select_margin

Supply pushing and ripple
-------------------------

The ring bench measures supply pushing at the lock point, with the bias block on the ring's supply and vctrl held against ground as the filter holds it (design review, T3 and U1). The fast figure is read 20 to 150 ns after a 20 mV supply step inside the supply range, past the V-to-I's lag and before the band reference's filter moves. The settled figure includes the bias block's slow response through that filter. Both are listed at the sign-off corners, with Kvco at the lock point and the fast figure's ratio to it.

%% table pushing

At the crossings only the fast figure and its ratio were recorded:

%% table pushing_crossings

The table below gives the largest sinusoidal ripple amplitude on the supply at frequency fm whose added rms jitter stays under the random jitter estimate at that corner. With pushing Kp, ripple amplitude A and carrier f0 = 400 MHz, the ring's frequency swings by Kp·A and its phase by Kp·A/fm radians peak before the loop, and the loop passes 1/(1 + G) of it. The added rms jitter is then Kp·A·\|1/(1 + G)\|/(fm·2π·f0·√2), so A_max = √2·2π·f0·fm·RJ/(\|Kp\|·\|1/(1 + G(fm))\|). The loop G is built from the jitter bench's pump current, filter and Kvco at that corner (N = 16, 25 MHz reference), and RJ is the jitter bench's estimate there. The fast pushing is used at every fm. Below about 100 kHz the settled figure applies, and the pushing table gives both. The ripple figures are an estimate from the model's loop and the ring bench's step, not a simulated ripple run. They are computed by ``noise/ripple.py``.

%% table ripple

Near the crossover the loop passes the ring's phase whole or with some peaking, so the ripple allowed is least there. The ring's supply must be filtered or regulated to the amplitudes above.

Power
-----

The power bench runs the whole loop and one lane on transistors for one reference cycle in lock at tt_1v20_25c, with one supply for each block. Its figures and what each supply covers are listed below. The control logic (``pll_ctrl``), the lane clock's next stage and the bench's own reset flop are not included.

%% table power_blocks

The ring bench gives the vco's and the bias block's power at 400 MHz in the preset band at each sign-off corner. The vco_alone bench (``signoff/vco.toml``) runs the extracted vco alone in band 15 at the top of the control window, its highest frequency and current, with four lanes' input buffers on every tap.

%% table power_corners

Crossings
---------

Each block's shortest bench was run once outside CI at four crossings of the specification's supply, temperature and passive ranges, and the whole loop at the crossing of least phase margin. The crossings and their full tables are in the document Crossings of the operating range. The rows met and missed at each crossing are listed below.

%% table crossings

The project's own figures at the crossings (ring bench for the bands, Kvco on the lock bands, pushing and drift, model bench for lock and the crossover, loop bench for the model error):

%% table crossing_figures

The project's own figures
-------------------------

The benches print these figures beside the rows. They follow the plan's budgets and are not rows of the specification.

%% table own_figures

The steps without mismatch, the layout's systematic spread, read 154.0 to 158.8 ps (4.8 ps) in ``make phase_steps SAMPLES=0`` on commit 4745aff, run by hand outside CI.

Plots
-----

%% table plots

Runs behind the figures
-----------------------

Every figure in the generated tables comes from one of the runs below. The sign-off run's tables and printed figures are kept as a snapshot in ``doc/datasheet/run``, and the crossings' tables are read from Crossings of the operating range. The whole ``.ci/run`` of commit 5d1256c on 2026-12-23, which carries this datasheet, wrote the same spec/values.csv as the snapshot for both configurations, and its benches printed the same figures apart from their CPU, wall and estimated run minutes.

%% table runs
