| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Select-path slack at FREQ = 7.5, share of the FREQ·Δ window | at least 20 | 24.114 | % | ss_1v14_125c | 24.114 | 62.851 | met on the schematic |
| Ring range, highest frequency of band 15 in the control window | at least 440 | 616.26 | MHz | ss_1v14_125c | 616.26 | 1159.9 | met on the schematic |
| Worst setup slack of the logic, slow and fast corners, 5% derate | at least 0 | 0.49263 | ns | tt_1v20_25c | 0.49263 | 0.49263 | met |
| Lock from reset release, band search included (model) | at most 15 | 11.86 | us | ff_1v26_m40c | 11.02 | 11.86 | met on the schematic |
| Shortest adjacent phase step at 400 MHz, every sample | at least 136 | 146.94 | ps | ss_1v14_125c sample 2 | 146.94 | 153.38 | met on the schematic |
| Ring starts in bands 0, 7, 8 and 15 at both window ends and vmid, with en from a kit flop directly and through 5 kohm, from the latched state (equal outputs in every stage) and from the hold that en low leaves | at least 1 | 1 |  | tt_1v20_25c | 1 | 1 | met on the schematic |
