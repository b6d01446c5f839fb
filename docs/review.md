# Review table

The project's own record of the design review of the plan (findings R1 to R15, dated
2026-12-21) and of a second review of the plan (cases S1 to S6). Each line names the bench or
test that shows the finding handled, and its state. Figures are from schematic-level runs
unless a line says otherwise; the runs are named in the datasheet's tables and in
signoff/pending.

States: **closed** (the run shows it handled at the corners it names), **open** (the run exists
and misses; listed in signoff/pending), **not built** (its bench or part comes later; listed in
signoff/pending).

## Design review of the plan

| id | finding, briefly | bench or test | state |
|---|---|---|---|
| R1 | a fixed delay can't serve both ff_hot and ss_cold | timing bench (own row timing_overlap) at all five corners; WLEN waits for PREF, no absolute delay | open: overlap 0 at tt, ss_cold, sf_cold and ff_hot, 373 ns at fs_cold (RWLD detector, failures 16); CLK to WLEN 32 ns at tt, 200 at ss_cold (failures 17) |
| R2 | a sense at CLK fall lets every code pass | window bench (own row trim_window): codes 0 to 7 on the whole core, printing how many codes fail each way; SENSE from a fixed-code timing replica | open: at tt zeros fail at codes 0 to 2 and codes 3 to 7 pass, but no code fails ones, so only one edge of the window shows; other corners in the sign-off run |
| R3 | stage 1 keeps state; only ones timed; glitches | readbuf resets stage 1 while PRE_N is low and captures after SENSE; the macro times rise and fall apart (access_rise_ns, access_fall_ns), counts Q edges beyond one a read (q_extra_edges) and reads 0x0000, 0xFFFF, 0x0000 | closed at tt (rise 131 ns, fall 148 ns, no extra edge); ss_cold and fs_cold in the sign-off run |
| R4 | the next write lands in the old row | inlatch holds until PRE_N falls, write pull-down held by RWLD; timing bench writes 0xAAAA to row 0 and 0x5555 to row 5 back to back and prints the unselected write wordlines' peak | closed for the write: peak at most 1.1% of VDD at the five corners (development runs), both rows hold their data; the reads at the cold corners fail for other causes (failures 15, 19) |
| R5 | SLEEP at a write edge drops it; SLEEP during the search | controller takes SLEEP only at a fall that launches nothing, after CAL_DONE; tests/rtl/tb_sram_ctrl.sv; wake bench (own row wake at ss_cold and ff_hot) | logic bench around the model not built (pending) |
| R6 | one SAR pass ends on a window edge | two passes on both patterns, midpoint, verify both (rtl/sram_ctrl.sv); tests/rtl/tb_sram_ctrl.sv over windows | logic bench around the model and the hot-crossing make target not built (pending) |
| R7 | kit cells on 0.55 V have microsecond edges | kit inverter and flop measured at 0.55 V at the five corners (make tables, char/tables/kitcells.csv); controller on VDDD | closed for the measurement; flow at VDDD's Liberty and the routed netlist in the macro not built (pending) |
| R8 | sf/fs swapped against the kit's header | write bench at every corner prints flip_ns and write_ns apart | open: flip 5 to 51 ns everywhere, but the settle misses at ss_cold (388 ns) and sf_cold (819 ns), the worst corner as measured (failures 7) |
| R9 | pull-ups slow at sf_cold | every block sized at the worse of ss/fs cold and sf cold (device tables); macro at sf_cold in the corner run | macro per-stage measures at sf_cold not built yet (pending) |
| R10 | MP10 left out moves the bitline 2 to 9%, 40% row still passes | swing bench prints level_shift_pct (own row level_shift, met: under 0.01% of VDD); fault tests/faults/no_mp10.patch aimed at it | open: the fault is not caught. With a self-timed read of 25 to 600 ns the ports' leakage moves RBL by well under a millivolt with or without MP10 (0.005% against 0.007% of VDD at ff_hot); listed in signoff/pending |
| R11 | energy on checkerboards misses bitlines and level shifters | macro energy of the 0xFFFF read after 0x0000, CLK rise to rise, VDD plus the level shifters' VDDD | closed at tt: 1.65 pJ (limit 2), 0.54 pJ of it in the level shifters, after their change to a latch flipped by self-cut mirrors (failures 18 and 20 to 23; macro at tt, development run) |
| R12 | the macro may take 12 to 40 min a corner | macro timed at tt before the other benches; the step limit set apart from the print step; six runs at a time (`make test`, SIGNOFF_JOBS) | closed: a whole-core run holds 2.9 GB; the macro takes about 25 min a corner, wake 25, lowv (12 us clock) 32, window 8 to 17, timing 5, standby 3.5, swing and write about 1 (clean-clone runs, six at a time); the whole CI took 60 min |
| R13 | read_access must hold on the extracted column | drawn column and its layout key | not built (pending) |
| R14 | parked RBL with MP10 on VDD holds 1,100 ports biased | MP10's source on RVDD, parked; standby bench prints the read ports' share with RVDD parked and not | closed: 1.8 nA parked against 20.9 nA not parked at ff_hot; the whole core 0.28 uA |
| R15 | precharge restarting at CLK fall meets a falling wordline | PRE_N falls only after RWLD is down; timing bench prints pre_wl_gap_ns and overlap_ns | open: gap 5 ns at tt and under 1 ns at ff_hot, -186 ns at fs_cold (failures 16) |

## Second review of the plan

| id | case, briefly | resolution | state |
|---|---|---|---|
| S1 | the search reads only 0xAAAA, so odd columns give every one and even columns every zero | fixed in rtl/sram_ctrl.sv: both passes run on 0xAAAA and on 0x5555, U is the lower of the upper bounds and L the higher of the lower bounds; 15 accesses with the first read of each pattern shared; tests/rtl/tb_sram_ctrl.sv | closed in the logic; mismatch runs of the macro not built |
| S2 | VGND falls further with more ones in the word | real: the zeros' stage-1 charge held VGND up (docs/failures.md, failure 10). The window bench reads 0x0000 and 0xFFFF with all 16 read buffers carrying the word and counts a code only if both read; the macro's 0x0000 and 0xFFFF reads count in macro.errors | see trim_window in signoff/pending |
| S3 | user Q registered at CLK fall would double the access | Q is combinational from the level shifters through one kit buffer; the controller only samples a copy at CLK fall for the search; access_ns is taken at the user's Q port | closed in the macro bench |
| S4 | standby leaves out the level shifters' VDDD current | own row standby_total at ff_hot: VDD plus the level shifters' VDDD, 1 uA; the controller is not in it | see signoff/pending |
| S5 | pass 2 takes code 0 without reading it | fixed in rtl/sram_ctrl.sv: when no zero fails at 4, 2 and 1 the lower bound is 1; trim_window counts codes 1 to 7 | closed in the logic |
| S6 | model agreement on a slice without the level shifter | the model is not built: its bench must add lvlup with its kit-cell load to the slice and compare CLK rise to 50% of VDDD in both | not built (pending) |
