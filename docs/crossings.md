# Crossings

The benches standby were run once at the crossings below, outside the five sign-off corners, by tools/crossings.py (`make crossings` runs swing, write, snm, timing, standby) with the cells and benches of commit d15ec6d, 2026-12-24. The tables are signoff's own, from schematic-level runs with the drawn column extracted. A row marked missed or not measured is a failure at that crossing; each is mended or listed in signoff/pending.

| crossing | process | VDD | temperature | passives | VDDD | what it crosses |
|---|---|---|---|---|---|---|
| ff_low_hot | ff | 0.55 V | 70 C | high (cwire 1.11) | 1.95 V | fast and hot at the lowest supply, passives at their high extreme |
| ss_high_cold | ss | 0.65 V | 0 C | low (cwire 0.89) | 1.6 V | slow and cold at the highest supply, passives at their low extreme |
| sf_hot | sf | 0.55 V | 70 C | typical (cwire 1.0) | 1.6 V | fast NMOS, slow PMOS, hot |
| fs_hot | fs | 0.55 V | 70 C | typical (cwire 1.0) | 1.95 V | slow NMOS, fast PMOS, hot |
| ss_cold_lowrc | ss | 0.55 V | 0 C | low (cwire 0.89) | 1.6 V | slow and cold transistors against passives at their low extreme |
| ff_hot_highrc | ff | 0.65 V | 70 C | high (cwire 1.11) | 1.95 V | fast and hot transistors against passives at their high extreme |

## standby at ff_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.23618 | uA | ff_low_hot | 0.23618 | 0.23618 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.25383 | uA | ff_low_hot | 0.25383 | 0.25383 | met on the schematic |

## standby at ss_high_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.027811 | uA | ss_high_cold | 0.027811 | 0.027811 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.029806 | uA | ss_high_cold | 0.029806 | 0.029806 | met on the schematic |

## standby at sf_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.018575 | uA | sf_hot | 0.018575 | 0.018575 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.030045 | uA | sf_hot | 0.030045 | 0.030045 | met on the schematic |

## standby at fs_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.9106 | uA | fs_hot | 0.9106 | 0.9106 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.9193 | uA | fs_hot | 0.9193 | 0.9193 | met on the schematic |

## standby at ss_cold_lowrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.013325 | uA | ss_cold_lowrc | 0.013325 | 0.013325 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.017182 | uA | ss_cold_lowrc | 0.017182 | 0.017182 | met on the schematic |

## standby at ff_hot_highrc

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.25524 | uA | ff_hot_highrc | 0.25524 | 0.25524 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.2716 | uA | ff_hot_highrc | 0.2716 | 0.2716 | met on the schematic |
