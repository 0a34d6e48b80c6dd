Loop components
---------------

The loop filter is R = 11.2 kΩ of rppd in series with C1 = 59 pF, with C2 = 3.7 pF from vctrl to ground, both of cap_cmim (``spice/loop_filter.spice``). The zero sits near 240 kHz and the pole near 4.1 MHz. The pump current is vmid over a 21.5 kΩ rppd of the filter resistor's width, so Icp·R is about 0.32 V and follows the supply only, and the crossover moves with Kvco alone.

The band DAC's reference is filtered by 100 kΩ of rppd and 44 pF of cap_cmim, a corner near 36 kHz. An NMOS bypasses the resistor while en is low, so the band current settles with the bias, and a dummy switch of half its width takes up the bypass's channel charge as en rises. The band units' gates leak about 7 nA through the resistor, so the filtered node settles about 0.7 mV below the reference with a time constant of about 4.4 µs after en rises, which moves the ring by about 0.2% at ff_1v26_m40c.

The ring follows vctrl through its V-to-I with a lag of 5 to 15 ns over the corners (tuning_delay_ns, from a 10 mV vctrl step in the model and loop benches). The model's ring, and so its crossover and margin figures, include that lag.

Drawn vco
---------

The vco (ring, band DAC, V-to-I and tap buffers) is one drawn cell, made by ``layout/vco.py`` with the kit's PCells and checked alone in ``signoff/vco.toml``, where drc, lvs and pex pass over the whole cell. The stages sit at one pitch in the interleaved order 0, 7, 1, 6, 2, 5, 3, 4, so every link, the wrap included, spans two pitches. Every bench simulates Magic's extraction of the cell with identical parallel fingers merged into one device by m (``layout/merge_fingers.py``): 377 devices in place of 2139 fingers. The merged netlist agrees with the flat one within 0.1% in frequency and supply current on one ring point (band 15 near the window top at tt, a unit test). The kit draws mismatch once an instance, so a merged device varies as one finger does, and over four mismatch seeds of that point (run by hand on the first drawn vco) the merged netlist's σ was about 2.5 times the flat one's. The phase-step rows on the merged netlist are therefore pessimistic.

Against the schematic without its wire loads, at the window's centre in bands 0, 5, 10 and 15, the extracted ring runs at 0.87 to 0.89 of its frequency at tt_1v20_25c, 0.83 to 0.86 at ss_1v14_125c and 0.91 to 0.93 at ff_1v26_m40c (ring bench points run by hand on the first drawn vco, with the schematic's gain array).
