<!-- electrical table: written by tools/datasheet.py; edit that script, not this part -->

Figures of the clean-clone run of 0000000, read from each configuration's spec/values.csv by tools/datasheet.py. Least and greatest are over the row's corners and samples; the typical value is the tt corner's, and a mean-minus-three-sigma row shows its mean. A row is met when every value of the run is within its limit.

**macro (macro.toml)**

| Row | Limit | Least | Typical (tt) | Greatest | Unit | Worst at | Result | Simulated from |
|---|---|---|---|---|---|---|---|---|
| Read access (`access`) | at most 1000 | 1216.4 | — | 1216.4 | ns | ss_cold | missed | schematic |
| Bitline swing \| at SENSE (`swing`) | at least 40 | 47.5 | 62.5 | 98.75 | % of VDD | fs_cold | met | schematic |
| Hold margin, mean minus three sigma (`snm`) | at least 60 | 80 | 135 (mean) | 190 | mV | tt temp=70 vdd=0.55, 3sigma of 50 samples | met | schematic |
| Model against transistors (`model`) | at most 15 |  |  |  | % |  | not measured |  |
| Swing under mismatch (`mismatch`) | at least 40 | 26.75 | — | 42 | % of VDD | fs_cold sample 2 | missed | schematic |
| Access at 0.45 V (`lowv`) | at most 5000 | 1572.9 | 1572.9 | 1572.9 | ns | tt vdd=0.45 | met (stretch) | configured netlists |

**column (column.toml)**

| Row | Limit | Least | Typical (tt) | Greatest | Unit | Worst at | Result | Simulated from |
|---|---|---|---|---|---|---|---|---|
| Column discharge (`discharge`) | at most 350 | 46.25 | 46.25 | 687.25 | ns | fs_cold | missed | extracted layout |

<!-- end of the electrical table -->
