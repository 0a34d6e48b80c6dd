| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted ring, highest frequency of band 15 at the top of the control window, its reference current from a fixture | at least 440 | 616.45 | MHz | ss_1v14_125c | 616.45 | 1160.2 | met |
