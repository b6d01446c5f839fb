# The macro under mismatch

tools/macro_mismatch.py ran the macro bench with 5 fixed-seed mismatch samples and the nominal devices at each corner below, 2026-12-24: schematic-level blocks with the drawn column extracted. Each line is one run; a sample whose run gave no figures is a failure and is listed as such.

ss_cold ran on commit 67b691d (2026-12-24), with the row decoder of docs/failures.md entry 63 and the trim replica on the dummy row's read wordline (entry 65). fs_cold below is the run on commit 7ed325c (2026-12-24), before both changes; it was not run again, for time, and its table is written from that run's folders by `tools/macro_mismatch.py --no-run --commit 7ed325c`. At ss_cold the nominal devices and samples 1, 4 and 5 read every bit right with their flag clear (code 6 from a window of 5 to 7; sample 5 read 6 bits wrong on 7ed325c). Sample 3 set its flag (window 5 above 3) and read one bit wrong, and sample 2 set its flag and read 85 bits wrong with no access figure, as on 7ed325c: neither entry 63 nor entry 65 mends them, and their cause is open (signoff/pending, macro_mismatch). The samples' access (1022 to 1092 ns where measured, 1642 for sample 3's zero) is above the 1000 ns that the nominal devices meet (890 ns). At fs_cold every sample found code 5 or 6 with its flag clear and read every bit right.

## ss_cold

| sample | cal_code | cal_lo | cal_hi | cal_flag | cal_cycles | errors | access_ns |
|---|---|---|---|---|---|---|---|
| ss_cold (nominal, no mismatch) | 6 | 5 | 7 | 0 | 15 | 0 | 890.31 |
| ss_cold_sample_1 | 6 | 5 | 7 | 0 | 15 | 0 | 1023.87 |
| ss_cold_sample_2 | 4 | 7 | 0 | 1 | 15 | 85 | no figure |
| ss_cold_sample_3 | 4 | 5 | 3 | 1 | 15 | 1 | 1641.61 |
| ss_cold_sample_4 | 6 | 5 | 7 | 0 | 15 | 0 | 1091.44 |
| ss_cold_sample_5 | 6 | 5 | 7 | 0 | 15 | 0 | 1022.56 |

## fs_cold

| sample | cal_code | cal_lo | cal_hi | cal_flag | cal_cycles | errors | access_ns |
|---|---|---|---|---|---|---|---|
| fs_cold (nominal, no mismatch) | 5 | 3 | 7 | 0 | 15 | 0 | 656.06 |
| fs_cold_sample_1 | 5 | 4 | 7 | 0 | 15 | 0 | 758.95 |
| fs_cold_sample_2 | 6 | 5 | 7 | 0 | 15 | 0 | 784.52 |
| fs_cold_sample_3 | 5 | 4 | 7 | 0 | 15 | 0 | 776.69 |
| fs_cold_sample_4 | 5 | 4 | 7 | 0 | 15 | 0 | 749.25 |
| fs_cold_sample_5 | 6 | 5 | 7 | 0 | 15 | 0 | 762.75 |
