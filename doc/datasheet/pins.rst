Pins
----

The IP is built from the PLL (subcircuit ``pll``), four lanes (subcircuit ``lane``, one instance a lane) and the control logic ``pll_ctrl``, a synthesised standard-cell block. The integrator connects the ports in the first table, and the nets in the second join the blocks inside the IP. Every digital pin swings from ground to the supply. In the tables n is the lane number, 0 to 3.

Ports
~~~~~

================  =================================  =======  ===  =================================  ====================================================
Port              Block pins                         Type     Dir  Levels or range                    Function
================  =================================  =======  ===  =================================  ====================================================
ref               ``pll`` ref, ``pll_ctrl`` clk_ref  clock    in   25 MHz, 50% duty cycle             reference of the loop and clock of the control logic
rst_n             ``pll_ctrl`` rst_n, ``pll`` rst_b  digital  in   active low, asynchronous           resets the control logic and the divider
reg_write         ``pll_ctrl``                       digital  in   sampled on the rising ref edge     register write strobe
reg_address[3:0]  ``pll_ctrl``                       digital  in   sampled on the rising ref edge     register address
reg_data[15:0]    ``pll_ctrl``                       digital  in   sampled on the rising ref edge     write data
reg_read[15:0]    ``pll_ctrl``                       digital  out  combinational from reg_address     read data of the addressed register
locked            ``pll_ctrl``                       digital  out  high in lock                       loop locked
lol               ``pll_ctrl``                       digital  out  high after a loss of lock          loss of lock, sticky until cleared through STATUS
cal_fail          ``pll_ctrl``                       digital  out  high after a failed calibration    an end band still off target, or a dead ring
lane_rst_b[n]     lane n rst_b                       digital  in   active low, released as ph8 rises  reset of lane n
lane_clk[n]       lane n clk                         clock    out  200.003 to 426.667 MHz             clock of lane n, period 2·FREQ·Δ
vdd               ``pll`` vdd, every lane's vdd      supply   in   1.14 to 1.26 V                     supply of the PLL and the lanes
vss               ``pll`` vss, every lane's vss      supply   in   0 V                                ground of the PLL and the lanes
VDD               ``pll_ctrl``                       supply   in   1.14 to 1.26 V                     standard-cell supply of the control logic
VSS               ``pll_ctrl``                       supply   in   0 V                                standard-cell ground of the control logic
================  =================================  =======  ===  =================================  ====================================================

The register inputs are timed to arrive at most 8 ns and at least 0.5 ns after the rising ref edge, and every output of ``pll_ctrl`` is timed to settle within 8 ns of that edge into 20 fF. pd, en, hold and cal_fail come straight from flops, so they never glitch.

A lane's rst_b must be released by a flop clocked as ph8 rises (the fall of ph0), after the ring has run for at least one cycle, because the ring clocks the lane's pipeline while the lane is in reset. The lane and power benches release it from a kit flop (sg13g2_dfrbpq_1) clocked by a lane input buffer on ph0. The lane's timing holds with the ring at 400 MHz, so its reset is released after locked rises, as in the model. The four lanes share the ring and are otherwise independent.

Nets inside the IP
~~~~~~~~~~~~~~~~~~

=============  =====================  ===============================  =======  ========================================================================
Net            Driven by              Received by                      Type     Function
=============  =====================  ===============================  =======  ========================================================================
band[3:0]      ``pll_ctrl`` band      ``pll`` b3 to b0                 digital  band code of the ring, band[k] on bk, band 8 after reset
hold           ``pll_ctrl`` hold      ``pll`` hold                     digital  pump off and vctrl tied to vmid while high
pd             ``pll_ctrl`` pd        ``pll`` pd                       digital  bias and ring powered down while high
en             ``pll_ctrl`` en        ``pll`` en                       digital  the ring runs while high, stage 0 is held and the ring stopped while low
div2           ``pll`` div2           ``pll_ctrl`` div2                clock    ring / 2, 200 MHz in lock, up to 528.5 MHz during the search
fb             ``pll`` fb             pfd in ``pll``, ``pll_ctrl`` fb  clock    ring / 16, 25 MHz in lock, not used by ``pll_ctrl``
ph0 to ph15    ``pll`` ph0 to ph15    ph0 to ph15 of every lane        clock    ring taps, ph[i] rises i·Δ after ph0
freq[n][15:0]  ``pll_ctrl`` freq[n]   lane n f15 to f0                 digital  FREQ word, freq[n][k] on fk, 0xc000 (12.0) after reset
phase[n][3:0]  ``pll_ctrl`` phase[n]  lane n p3 to p0                  digital  PHASE word, phase[n][k] on pk, 0 after reset
load[n]        ``pll_ctrl`` load[n]   lane n load                      digital  load toggle, low after reset
=============  =====================  ===============================  =======  ========================================================================

The ``pll`` subcircuit also brings out vctrl, vmid, up and dn, which the benches probe. They have no connection outside the ``pll``. vctrl is the loop filter's node and vmid the bias block's reference for hold, and neither may be loaded.
