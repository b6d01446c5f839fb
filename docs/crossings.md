# Crossings

Each block's shortest bench was run once at the crossings below, outside the five sign-off corners, by `make crossings` (tools/crossings.py) with the cells and benches of commit 8703f45, 2026-12-22. The tables are signoff's own, from schematic-level runs with the drawn column extracted. A row marked missed or not measured is a failure at that crossing; each is mended or listed in signoff/pending.

| crossing | process | VDD | temperature | passives | VDDD | what it crosses |
|---|---|---|---|---|---|---|
| ff_low_hot | ff | 0.55 V | 70 C | high (cwire 1.11) | 1.95 V | fast and hot at the lowest supply, passives at their high extreme |
| ss_high_cold | ss | 0.65 V | 0 C | low (cwire 0.89) | 1.6 V | slow and cold at the highest supply, passives at their low extreme |
| sf_hot | sf | 0.55 V | 70 C | typical (cwire 1.0) | 1.6 V | fast NMOS, slow PMOS, hot |
| fs_hot | fs | 0.55 V | 70 C | typical (cwire 1.0) | 1.95 V | slow NMOS, fast PMOS, hot |
| ss_cold_lowrc | ss | 0.55 V | 0 C | low (cwire 0.89) | 1.6 V | slow and cold transistors against passives at their low extreme |
| ff_hot_highrc | ff | 0.65 V | 70 C | high (cwire 1.11) | 1.95 V | fast and hot transistors against passives at their high extreme |

## swing at ff_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read bitline high minus low at the sense instant, worst data on the other 63 cells | at least 40 | 52.197 | % of VDD | ff_low_hot | 52.197 | 52.197 | met on the schematic |
| Both read-bitline levels at SENSE move at most 1% of VDD between all-0 and all-1 neighbours (design review R10) | at most 1 | 0.00014545 | % of VDD | ff_low_hot | 0.00014545 | 0.00014545 | met on the schematic |

## swing at ss_high_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read bitline high minus low at the sense instant, worst data on the other 63 cells | at least 40 | 70.374 | % of VDD | ss_high_cold | 70.374 | 70.374 | met on the schematic |
| Both read-bitline levels at SENSE move at most 1% of VDD between all-0 and all-1 neighbours (design review R10) | at most 1 | 0.0017538 | % of VDD | ss_high_cold | 0.0017538 | 0.0017538 | met on the schematic |

## swing at sf_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read bitline high minus low at the sense instant, worst data on the other 63 cells | at least 40 | 87.11 | % of VDD | sf_hot | 87.11 | 87.11 | met on the schematic |
| Both read-bitline levels at SENSE move at most 1% of VDD between all-0 and all-1 neighbours (design review R10) | at most 1 | 0.0035309 | % of VDD | sf_hot | 0.0035309 | 0.0035309 | met on the schematic |

## swing at fs_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read bitline high minus low at the sense instant, worst data on the other 63 cells | at least 40 |  | % of VDD |  |  |  | not measured |
| Both read-bitline levels at SENSE move at most 1% of VDD between all-0 and all-1 neighbours (design review R10) | at most 1 |  | % of VDD |  |  |  | not measured |

## swing at ss_cold_lowrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read bitline high minus low at the sense instant, worst data on the other 63 cells | at least 40 | 59.511 | % of VDD | ss_cold_lowrc | 59.511 | 59.511 | met on the schematic |
| Both read-bitline levels at SENSE move at most 1% of VDD between all-0 and all-1 neighbours (design review R10) | at most 1 | 0.00036364 | % of VDD | ss_cold_lowrc | 0.00036364 | 0.00036364 | met on the schematic |

## swing at ff_hot_highrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read bitline high minus low at the sense instant, worst data on the other 63 cells | at least 40 | 62.526 | % of VDD | ff_hot_highrc | 62.526 | 62.526 | met on the schematic |
| Both read-bitline levels at SENSE move at most 1% of VDD between all-0 and all-1 neighbours (design review R10) | at most 1 | 0.0037385 | % of VDD | ff_hot_highrc | 0.0037385 | 0.0037385 | met on the schematic |

## write at ff_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write without wordline boost, wordline rise to the slowest cell settled | at most 200 | 15.839 | ns | ff_low_hot | 15.839 | 15.839 | met on the schematic |

## write at ss_high_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write without wordline boost, wordline rise to the slowest cell settled | at most 200 | 27.837 | ns | ss_high_cold | 27.837 | 27.837 | met on the schematic |

## write at sf_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write without wordline boost, wordline rise to the slowest cell settled | at most 200 | 30.76 | ns | sf_hot | 30.76 | 30.76 | met on the schematic |

## write at fs_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write without wordline boost, wordline rise to the slowest cell settled | at most 200 | 47.767 | ns | fs_hot | 47.767 | 47.767 | met on the schematic |

## write at ss_cold_lowrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write without wordline boost, wordline rise to the slowest cell settled | at most 200 | 97.743 | ns | ss_cold_lowrc | 97.743 | 97.743 | met on the schematic |

## write at ff_hot_highrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write without wordline boost, wordline rise to the slowest cell settled | at most 200 | 8.433 | ns | ff_hot_highrc | 8.433 | 8.433 | met on the schematic |

## snm at ff_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

## snm at ss_high_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

## snm at sf_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

## snm at fs_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

## snm at ss_cold_lowrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

## snm at ff_hot_highrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

## timing at ff_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time the precharge is on while a wordline or RWLD is above 10% of VDD (R1, R15) | at most 0 | 0 | ns | ff_low_hot | 0 | 0 | met on the schematic |

## timing at ss_high_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time the precharge is on while a wordline or RWLD is above 10% of VDD (R1, R15) | at most 0 | 0 | ns | ss_high_cold | 0 | 0 | met on the schematic |

## timing at sf_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time the precharge is on while a wordline or RWLD is above 10% of VDD (R1, R15) | at most 0 | 0 | ns | sf_hot | 0 | 0 | met on the schematic |

## timing at fs_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time the precharge is on while a wordline or RWLD is above 10% of VDD (R1, R15) | at most 0 |  | ns |  |  |  | not measured |

## timing at ss_cold_lowrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time the precharge is on while a wordline or RWLD is above 10% of VDD (R1, R15) | at most 0 | 0 | ns | ss_cold_lowrc | 0 | 0 | met on the schematic |

## timing at ff_hot_highrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time the precharge is on while a wordline or RWLD is above 10% of VDD (R1, R15) | at most 0 | 0 | ns | ff_hot_highrc | 0 | 0 | met on the schematic |

## standby at ff_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.57371 | uA | ff_low_hot | 0.57371 | 0.57371 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.57898 | uA | ff_low_hot | 0.57898 | 0.57898 | met on the schematic |

## standby at ss_high_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.044279 | uA | ss_high_cold | 0.044279 | 0.044279 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.045604 | uA | ss_high_cold | 0.045604 | 0.045604 | met on the schematic |

## standby at sf_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.048207 | uA | sf_hot | 0.048207 | 0.048207 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.05155 | uA | sf_hot | 0.05155 | 0.05155 | met on the schematic |

## standby at fs_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 2.0155 | uA | fs_hot | 2.0155 | 2.0155 | missed on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 2.0188 | uA | fs_hot | 2.0188 | 2.0188 | missed on the schematic |

## standby at ss_cold_lowrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.01364 | uA | ss_cold_lowrc | 0.01364 | 0.01364 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.01505 | uA | ss_cold_lowrc | 0.01505 | 0.01505 | met on the schematic |

## standby at ff_hot_highrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.60167 | uA | ff_hot_highrc | 0.60167 | 0.60167 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.60693 | uA | ff_hot_highrc | 0.60693 | 0.60693 | met on the schematic |
