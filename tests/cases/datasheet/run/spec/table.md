| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| range A centre frequency | at least 1.4, at most 2.6 | 1.68 | MHz | ss_cold | 1.68 | 1.93 | met on the schematic |
| range A image rejection | at least 30 | 47 | dB | tt sample 2 | 47 | 60.1 | met on the schematic |
| irr_a_stretch | at least 40 | 47 | dB | tt sample 2 | 47 | 60.1 | met on the schematic (stretch) |
| model centre frequency against the transistors | at most 3 |  | % |  |  |  | not measured |
| range B over range A transconductance | at least 1.994, at most 2.006 | 2.0001 |  | ss_cold | 1.9999 | 2.0001 | met on the schematic |
