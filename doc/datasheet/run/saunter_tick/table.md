| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole loop on transistors reaches and holds lock, typical | at least 1 | 1 |  | tt_1v20_25c | 1 | 1 | met on the schematic |
| Whole loop on transistors reaches and holds lock | at least 1 | 1 |  | tt_1v20_25c | 1 | 1 | met on the schematic |
| Model against transistors on the response to a phase step | at most 20 | 16.092 | % | ff_1v26_m40c | 5.5956 | 16.092 | met on the schematic |
| Select-path slack at FREQ = 7.5, share of the FREQ·Δ window | at least 20 | 24.114 | % | ss_1v14_125c | 24.114 | 62.851 | met on the schematic |
| Lane edges off their selected phases, across FREQ and PHASE changes | at most 0 | 0 |  | tt_1v20_25c | 0 | 0 | met on the schematic |
| Runt pulses on the lane clock, across FREQ and PHASE changes | at most 0 | 0 |  | tt_1v20_25c | 0 | 0 | met on the schematic |
| Worst lane period against 2·FREQ·Δ at FREQ = 8 and 12 | at most 2 | 0.51331 | % | ff_1v26_m40c | 0.39055 | 0.51331 | met on the schematic |
| Ring range, lowest frequency of band 0 in the control window | at most 360 | 93.941 | MHz | ff_1v26_m40c | 72.993 | 93.941 | met on the schematic |
| Ring range, highest frequency of band 15 in the control window | at least 440 | 616.26 | MHz | ss_1v14_125c | 616.26 | 1159.9 | met on the schematic |
| Least overlap of adjacent bands in the control window | at least 0 | 14.145 | MHz | ss_1v14_125c | 14.145 | 24.611 | met on the schematic |
| Routing violations of the logic's stock flow | at most 0 | 0 |  | tt_1v20_25c | 0 | 0 | met |
| Worst setup slack of the logic, slow and fast corners, 5% derate | at least 0 | 0.49263 | ns | tt_1v20_25c | 0.49263 | 0.49263 | met |
| Worst hold slack of the logic, slow and fast corners, 5% derate | at least 0 | 0.071195 | ns | tt_1v20_25c | 0.071195 | 0.071195 | met |
| Lock from reset release, band search included (model) | at most 15 | 11.86 | us | ff_1v26_m40c | 11.02 | 11.86 | met on the schematic |
| Band changes during the 10 ms temperature ramps, both ways (model) | at most 0 | 0 |  | tt_1v20_25c | 0 | 0 | met on the schematic |
| Loss-of-lock flags during the 10 ms temperature ramps, both ways (model) | at most 0 | 0 |  | tt_1v20_25c | 0 | 0 | met on the schematic |
| Cycle slips during the 10 ms temperature ramps, both ways (model) | at most 0 | 0 |  | tt_1v20_25c | 0 | 0 | met on the schematic |
| Power of the loop plus one lane, in lock | at most 35 | 12.509 | mW | tt_1v20_25c | 12.509 | 12.509 | met on the schematic |
| Random jitter 10 kHz to 12.5 MHz, estimated from simulated sensitivities and device noise | at most 15 | 12.317 | ps | ss_1v14_125c | 9.2407 | 12.317 | met on the schematic |
| Random jitter 10 kHz to 12.5 MHz, stretch goal | at most 12 | 12.317 | ps | ss_1v14_125c | 9.2407 | 12.317 | missed on the schematic (stretch) |
| Reference spur from vctrl ripple and the ring's measured gain | at most -35 | -78.65 | dBc | ss_1v14_125c | -81.49 | -78.65 | met on the schematic |
| Shortest adjacent phase step at 400 MHz, every sample | at least 136 | 146.94 | ps | ss_1v14_125c sample 11 | 146.94 | 153.38 | met on the schematic |
| Longest adjacent phase step at 400 MHz, every sample | at most 176 | 166.12 | ps | ss_1v14_125c sample 11 | 158.82 | 166.12 | met on the schematic |
| Failed checks of the logic's bench around the model | at most 0 | 0 |  | tt_1v20_25c | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt_1v20_25c | 0 | 0 | met |
| Ring starts in bands 0, 7, 8 and 15 at both window ends and vmid, with en from a kit flop directly and through 5 kohm, from the latched state (equal outputs in every stage) and from the hold that en low leaves | at least 1 | 1 |  | tt_1v20_25c | 1 | 1 | met on the schematic |
| Divider's highest correct frequency over the ring's band 15 at vctrl = vdd, same corner | at least 1.2 | 3 |  | tt_1v20_25c | 3 | 3 | met on the schematic |
| The first six edges after reset at FREQ = 12.25 fire on taps 0, 12, 8, 4, 1, 13 | at least 1 | 1 |  | tt_1v20_25c | 1 | 1 | met on the schematic |
| PHASE changes whose net shift of the lane differs from the change of the word | at most 0 | 0 |  | tt_1v20_25c | 0 | 0 | met on the schematic |
| Both ends of the control window lie where the pump currents match within 10% and the replica tracks within 10 mV | at least 1 | 1 |  | tt_1v20_25c | 1 | 1 | met on the schematic |
