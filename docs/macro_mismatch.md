# The macro under mismatch

The tables are written by tools/macro_mismatch.py (`make macro-mismatch`) from the run folders
of `signoff sim signoff/sram.toml macro --samples 5`: five fixed-seed mismatch samples and the
nominal devices at each corner, schematic-level blocks with the drawn column extracted, the
whole macro with its controller (the search, then the checkerboards, 0x0000 and 0xFFFF). Each
line is one run; a run that gave no figures would be listed as a failure. cal_lo and cal_hi are
the window the search found, cal_flag is set when it was empty or its check read failed, and
errors counts the bits read wrong after the search.

The two corners ran on different commits, both on 2026-12-23: tt on c06b9d6, whose read buffer
still had the register clock's 0.42/1 pull-ups and the separate output inverters
(docs/failures.md entries 53 and 54 changed both since); ss_cold on 7d9ec4b, whose cells are the
present ones. tt has not been run again on the present cells.

At tt every sample found code 5 with a clean window and read every bit right. At ss_cold four
samples of five ended the search with CAL_FLAG set (ones read right only up to code 3, zeros
only from code 3 or 4 up: an empty window, or code 3 alone whose check read failed) and read 9
to 56 bits wrong, some of them with Q still moving up to 1979 ns after CLK; the fifth found
code 5 and read one bit wrong. The nominal run read all right. This is a failure of the design under mismatch at ss_cold, listed in
signoff/pending (macro_mismatch) and docs/failures.md entry 56.

## tt

| sample | cal_code | cal_lo | cal_hi | cal_flag | cal_cycles | errors | access_ns |
|---|---|---|---|---|---|---|---|
| tt (nominal, no mismatch) | 5 | 3 | 7 | 0 | 15 | 0 | 161.12 |
| tt_sample_1 | 5 | 4 | 7 | 0 | 15 | 0 | 171.02 |
| tt_sample_2 | 5 | 3 | 7 | 0 | 15 | 0 | 171.09 |
| tt_sample_3 | 5 | 3 | 7 | 0 | 15 | 0 | 170.15 |
| tt_sample_4 | 5 | 3 | 7 | 0 | 15 | 0 | 174.97 |
| tt_sample_5 | 5 | 4 | 7 | 0 | 15 | 0 | 174.4 |

## ss_cold

| sample | cal_code | cal_lo | cal_hi | cal_flag | cal_cycles | errors | access_ns |
|---|---|---|---|---|---|---|---|
| ss_cold (nominal, no mismatch) | 5 | 3 | 7 | 0 | 15 | 0 | 1124.94 |
| ss_cold_sample_1 | 3 | 4 | 3 | 1 | 15 | 56 | 1978.71 |
| ss_cold_sample_2 | 3 | 3 | 3 | 1 | 15 | 9 | 1342.8 |
| ss_cold_sample_3 | 3 | 4 | 3 | 1 | 15 | 9 | 1504.17 |
| ss_cold_sample_4 | 3 | 3 | 3 | 1 | 15 | 50 | 1277.95 |
| ss_cold_sample_5 | 5 | 4 | 7 | 0 | 15 | 1 | 1252.35 |
