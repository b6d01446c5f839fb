# The macro under mismatch

tools/macro_mismatch.py ran the macro bench with 5 fixed-seed mismatch samples and the nominal devices at each corner below on commit 7ed325c, 2026-12-24: schematic-level blocks with the drawn column extracted. Each line is one run; a sample whose run gave no figures is a failure and is listed as such.

Both corners ran on commit 7ed325c (ss_cold on 2026-12-23, fs_cold on 2026-12-24; this page was written from their run folders by `tools/macro_mismatch.py --no-run`), before the row decoder's inverters were made stronger (docs/failures.md entry 63). At ss_cold the nominal run read word 0 wrong after each write, 16 bits: after a write the new row's SEL came up 300 ns after CLK and its RWL 100 ns late. With the decoder of commit d15ec6d the same nominal run reads every bit right (trim code 6, window 5 to 7, access 917 ns; a development run of signoff sim); the ss_cold samples were not run again on it. Of the five ss_cold samples below, samples 1 and 4 read every bit right, sample 5 read 6 bits wrong at code 6 with its flag clear, sample 3 set its flag (window 5 above 3) and read one bit wrong, and sample 2 set its flag and read 85 bits wrong, with no access figure and the bitlines not restored after the 0xFFFF read (restore_pct 0.15%): its ones failed from code 1 up and its zeros below code 7. The search's own checks read row 15 right after writing it, the case that entry 63 mends, so these failures are not yet told apart from it; their cause is open (signoff/pending, macro_mismatch). At fs_cold every sample found code 5 or 6 with its flag clear and read every bit right.

## ss_cold

| sample | cal_code | cal_lo | cal_hi | cal_flag | cal_cycles | errors | access_ns |
|---|---|---|---|---|---|---|---|
| ss_cold (nominal, no mismatch) | 6 | 5 | 7 | 0 | 15 | 16 | 918.35 |
| ss_cold_sample_1 | 6 | 5 | 7 | 0 | 15 | 0 | 1037.95 |
| ss_cold_sample_2 | 4 | 7 | 0 | 1 | 15 | 85 | no figure |
| ss_cold_sample_3 | 4 | 5 | 3 | 1 | 15 | 1 | 1021 |
| ss_cold_sample_4 | 6 | 5 | 7 | 0 | 15 | 0 | 1110.29 |
| ss_cold_sample_5 | 6 | 5 | 7 | 0 | 15 | 6 | 1039.21 |

## fs_cold

| sample | cal_code | cal_lo | cal_hi | cal_flag | cal_cycles | errors | access_ns |
|---|---|---|---|---|---|---|---|
| fs_cold (nominal, no mismatch) | 5 | 3 | 7 | 0 | 15 | 0 | 656.06 |
| fs_cold_sample_1 | 5 | 4 | 7 | 0 | 15 | 0 | 758.95 |
| fs_cold_sample_2 | 6 | 5 | 7 | 0 | 15 | 0 | 784.52 |
| fs_cold_sample_3 | 5 | 4 | 7 | 0 | 15 | 0 | 776.69 |
| fs_cold_sample_4 | 5 | 4 | 7 | 0 | 15 | 0 | 749.25 |
| fs_cold_sample_5 | 6 | 5 | 7 | 0 | 15 | 0 | 762.75 |
