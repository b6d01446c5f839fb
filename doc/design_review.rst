============
Review table
============

The project's own record of the design review of the plan (findings R1 to R15, dated
2026-12-21), of a second review of the plan (cases S1 to S6) and of the review of the first
cut (cases C1 to C8) and of this step (C9 to C12), and of the second step and its cell change
(D1, D2, W1 to W5). Each line names the bench or
test that shows the finding handled, and its state. Figures are from schematic-level runs
unless a line says otherwise; the runs are named in the datasheet's tables and in
signoff/pending.

States: **closed** (the run shows it handled at the corners it names), **open** (the run exists
and misses; listed in signoff/pending), **not built** (its bench or part comes later; listed in
signoff/pending).

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1

   * - id
     - finding, briefly
     - bench or test
     - state
   * - R1
     - a fixed delay can't serve both ff_hot and ss_cold
     - timing bench (own row timing_overlap) at all five corners; WLEN waits for PREF, no absolute delay
     - open: overlap 0 at ss_cold, fs_cold, sf_cold and ff_hot after the RWLD-low detector's repair (failures 28, development runs); CLK to WLEN 133 ns at ss_cold against the 80 ns budget (failures 29)
   * - R2
     - a sense at CLK fall lets every code pass
     - window bench (own row trim_window): codes 0 to 7 on the whole core, printing how many codes fail each way; SENSE from a fixed-code timing replica
     - open: zeros fail at the low codes and codes 3 to 7 pass at tt, ff_hot, fs_cold and sf_cold (2 to 7 at ss_cold), but no code fails ones, so only one edge of the window shows (development runs on 67b691d); before the trim replica moved to the dummy row's read wordline the ones failed from code 2 up at sf_cold and the window there was one code (failures 65); at sf_cold a zero after a ones read still fails at code 2 (failures 67)
   * - R3
     - stage 1 keeps state; only ones timed; glitches
     - readbuf resets stage 1 while PRE_N is low and captures after SENSE; the macro times rise and fall apart (access_rise_ns, access_fall_ns), counts Q edges beyond one a read (q_extra_edges) and reads 0x0000, 0xFFFF, 0x0000
     - closed at tt (rise 131 ns, fall 148 ns, no extra edge); ss_cold and fs_cold in the sign-off run
   * - R4
     - the next write lands in the old row
     - inlatch holds until PRE_N falls, write pull-down held by RWLD; timing bench writes 0xAAAA to row 0 and 0x5555 to row 5 back to back and prints the unselected write wordlines' peak
     - closed for the write: peak at most 1.1% of VDD at the five corners (development runs), both rows hold their data; the reads at the cold corners fail for other causes (failures 15, 19)
   * - R5
     - SLEEP at a write edge drops it; SLEEP during the search
     - controller takes SLEEP only at a fall that launches nothing, after CAL_DONE; tests/rtl/tb_sram_ctrl.sv; wake bench (own row wake at ss_cold and ff_hot); logic bench around the model (tests/rtl/tb_logic.sv, row logic_bench)
     - closed: the wake row met at ss_cold and ff_hot (clean-clone sign-off run of ce2d03c); the logic bench around the model has no failure with the model's tt parameter file, a write with SLEEP asked, refused requests in standby and during the searches, and every word read back after wake included (signoff sim, bench logic, tt)
   * - R6
     - one SAR pass ends on a window edge
     - two passes on both patterns, midpoint, verify both (rtl/sram_ctrl.sv); tests/rtl/tb_sram_ctrl.sv over windows; logic bench around the model, its four searches checked against the bench's own reads of each code; fault tests/faults/swapped_search.patch
     - open: the logic bench has no failure and catches the swapped search (signoff sim, bench logic, tt), but the model's tt window is codes 1 to 7, so it sees one window only; the trim found at ss_cold run at the hot crossings is not built (pending)
   * - R7
     - kit cells on 0.55 V have microsecond edges
     - kit inverter and flop measured at 0.55 V at the five corners (make tables, char/tables/kitcells.csv); controller on VDDD
     - closed for the measurement and the flow: the controller routed by the kit's stock OpenROAD flow with no routing violation, setup slack 991.7 ns and hold slack 0.253 ns at the slow and fast Liberty of VDDD with a 5% derate (bench flow, flow/run.sh); the routed netlist is not simulated in the macro
   * - R8
     - sf/fs swapped against the kit's header
     - write bench at every corner prints flip_ns and write_ns apart
     - closed: settle 152.9 ns at sf_cold, the worst corner as measured, 98.7 at ss_cold (failures 32 to 36; clean-clone sign-off run of ce2d03c)
   * - R9
     - pull-ups slow at sf_cold
     - every block sized at the worse of ss/fs cold and sf cold (device tables); macro at sf_cold in the corner run
     - the macro bench prints CLK to WLEN, WLEN to SENSE and SENSE to Q of its marked read
       (stretch rows at the plan's budgets) and the lowest read bitline or VGND at the next CLK
       rise (own row precharge_restore, at least 90% of VDD): 99.99% at sf_cold, 99.96% at tt;
       SENSE to Q is 693 ns at sf_cold against the plan's 150; 98.85% at ff_hot is the least
       (clean-clone run of 55b74b0)
   * - R10
     - MP10 left out moves the bitline 2 to 9%, 40% row still passes
     - swing bench prints level_shift_pct (own row level_shift, met: under 0.01% of VDD); fault tests/faults/no_mp10.patch aimed at it
     - open: the fault is not caught. With a self-timed read of 25 to 600 ns the ports' leakage moves RBL by well under a millivolt with or without MP10 (0.005% against 0.007% of VDD at ff_hot); listed in signoff/pending
   * - R11
     - energy on checkerboards misses bitlines and level shifters
     - macro energy of the 0xFFFF read after 0x0000, CLK rise to rise, VDD plus the level shifters' VDDD
     - closed at tt: 1.65 pJ (limit 2), 0.54 pJ of it in the level shifters, after their change to a latch flipped by self-cut mirrors (failures 18 and 20 to 23; macro at tt, development run)
   * - R12
     - the macro may take 12 to 40 min a corner
     - macro timed at tt before the other benches; the step limit set apart from the print step; six runs at a time (`make test`, SIGNOFF_JOBS)
     - closed: a whole-core run holds 2.9 GB; the macro takes about 25 min a corner, wake 25, lowv (12 us clock) 32, window 8 to 17, timing 5, standby 3.5, swing and write about 1 (clean-clone runs, six at a time); the whole CI took 60 min
   * - R13
     - read_access must hold on the extracted column
     - drawn column (layout/column.py) and its layout key in signoff/sram.toml; signoff/column.toml holds it to DRC, LVS and extraction
     - closed for the read path: every bench that includes the column simulates its extraction; the other blocks are schematics
   * - R14
     - parked RBL with MP10 on VDD holds 1,100 ports biased
     - MP10's source on RVDD, parked; standby bench prints the read ports' share with RVDD parked and not
     - closed: 1.8 nA parked against 20.9 nA not parked at ff_hot; the whole core 0.28 uA
   * - R15
     - precharge restarting at CLK fall meets a falling wordline
     - PRE_N falls only after RWLD is down; timing bench prints pre_wl_gap_ns and overlap_ns
     - closed at ss_cold, fs_cold, sf_cold and ff_hot in development runs (gaps 319, 81, and 11 ns; failures 28); tt in the sign-off run

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1

   * - id
     - case, briefly
     - resolution
     - state
   * - S1
     - the search reads only 0xAAAA, so odd columns give every one and even columns every zero
     - fixed in rtl/sram_ctrl.sv: both passes run on 0xAAAA and on 0x5555, U is the lower of the upper bounds and L the higher of the lower bounds; 15 accesses with the first read of each pattern shared; tests/rtl/tb_sram_ctrl.sv
     - closed in the logic; mismatch runs of the macro not built
   * - S2
     - VGND falls further with more ones in the word
     - real: the zeros' stage-1 charge held VGND up (docs/failures.md, failure 10). The window bench reads 0x0000 and 0xFFFF with all 16 read buffers carrying the word and counts a code only if both read; the macro's 0x0000 and 0xFFFF reads count in macro.errors
     - see trim_window in signoff/pending
   * - S3
     - user Q registered at CLK fall would double the access
     - Q is combinational from the level shifters through one kit buffer; the controller only samples a copy at CLK fall for the search; access_ns is taken at the user's Q port
     - closed in the macro bench
   * - S4
     - standby leaves out the level shifters' VDDD current
     - own row standby_total at ff_hot: VDD plus the level shifters' VDDD, 1 uA; the controller is not in it
     - see signoff/pending
   * - S5
     - pass 2 takes code 0 without reading it
     - fixed in rtl/sram_ctrl.sv: when no zero fails at 4, 2 and 1 the lower bound is 1; trim_window counts codes 1 to 7
     - closed in the logic
   * - S6
     - model agreement on a slice without the level shifter
     - the model bench (model/model_bench.py) runs the read slice with lvlup and its kit-cell load and compares CLK rise to Q at 50% of VDDD on both sides, for a read of 1 and of 0: 3.1 to 11.4% at the five corners (docs/model.md)
     - closed in the model bench

Review of the first cut
-----------------------

The first landed circuit was read against its clean-clone sign-off run (schematic). Each case
below has its failing run, its severity (high: a binding row or the main function fails at a
corner; medium: an own row or a budget), the repair and the run that shows it. Figures marked
"slice" come from the read slice (benches/swing.sp) with the drawn column extracted; the
others name their bench. All are development runs of this step unless the README's table says
otherwise.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - run that shows it
   * - C1
     - back-to-back reads at ss_cold and sf_cold: the second keeps the word before (80 bit
       errors, wake 16, trim window 0), the read buffers' capture clock returning through four
       pfet_01v8 0.42/0.15 pull-ups
     - high
     - six-stage register clock whose resting-high stages pull up through pfet_01v8_lvt 0.42/1;
       the register's inner inverters and the Q drivers likewise (failures 26)
     - closed for the reads: the macro reads without error at the five corners, wake 0 errors at
       ss_cold and ff_hot, trim window 4 to 5 codes (clean-clone sign-off run of ce2d03c). Open
       for the margin: the timing bench's ck_return_margin is 1.19 at ss_cold and below 0 at
       sf_cold, where ck falls 40 ns after the next precharge ends (signoff/pending)
   * - C2
     - SENSE early at fs_cold (swing 20.5%, flag set, 96 errors), and the RWLD-low detector
       tripping at 69% of VDD (overlap 371 ns)
     - high
     - SENSE detector on TBL's source side (an nfet_01v8_lvt threshold below RVDD, the read
       ports' own type); RWLD-low Schmitt stage set by two pfet_01v8_lvt and a narrower PRE_N
       pull-down (failures 27, 28)
     - timing bench prints sense_trip_pct and rwld_trip_pct; overlap 0 at ss_cold, fs_cold,
       ff_hot and sf_cold; slice swing 48.5% at fs_cold, 57% ss_cold, 61% tt and ff_hot, 96%
       sf_cold
   * - C3
     - read access 1194 ns at ss_cold: CLK to WLEN 200 ns, SENSE 591, capture and level shift
       about 600
     - high
     - faster enable path (failures 29 and 47), a four-stage register clock with fast resting-high
       pull-ups, a wider slave input and master pull-down (failures 46 and 49), the slave's own
       nodes to the level shifter (failures 48)
     - open: 1216 ns at ss_cold (clean-clone run of ce2d03c, whose read buffer and timing cells
       are kept); the changes of failures 46 to 49 reached 960.3 ns but lost reads after a write at
       sf_cold, the trim window at tt and the wake run, and were not kept (failures 51, 52)
   * - C4
     - write settle 819 ns at sf_cold (388 at ss_cold): the pfet_01v8 0.42/0.15 pull-up finishes
       the rising node at 2.9 nA
     - high
     - pull-ups pfet_01v8_lvt 0.84/1, write access nfet_01v8_lvt 2/0.5 drawn as four fingers,
       write driver stack 6 um and a 3 um write wordline driver (failures 32 to 37)
     - closed: write 152.9 ns at sf_cold (the worst corner), standby 0.602 uA at ff_hot, hold SNM
       83.6 mV at mean minus three sigma (clean-clone sign-off run of ce2d03c)
   * - C5
     - read energy 3.9 pJ: the level shifters took 2.6 pJ
     - high
     - level shifter as a latch flipped by self-cut current mirrors, about 1 fF of input (failures
       20 to 23); its inputs taken from the slave's own nodes, so that for a one INB falls a stage
       before IN rises and no mirror fights the other side (failures 48)
     - open: 3.57 pJ (1.85 in the shifters) in the clean-clone run of ce2d03c; the slave-driven
       shifter gave 2.20 pJ in a development run but went with the read buffer of failures 52;
       VDD's share, mostly the precharge after the read, is not split by block yet
   * - C6
     - the MP10 fault moves the bitline levels by under 0.01% of VDD with a self-timed read
     - medium
     - no change to the design; the fault stays a listed miss and the read stack at minimum
       length is planted instead (tests/faults/short_read_stack.patch)
     - swing bench: 1.9% swing at fs_cold with the read-stack fault (48.5% without)
   * - C7
     - the drawn column's bitline is 12.1 fF against the estimate of 6.4 (cell pitch 2.755 um
       along the bitline, not 2), so the timing replica ran ahead: swing 43.6% at fs_cold
     - high
     - off ports and replicas at the drawn pitch, timing replica line of 84 pitches (failures 30)
     - slice with the extracted column at the five corners
   * - C8
     - under mismatch the swing at fs_cold spreads from 25 to 67% over ten samples (one timing
       replica)
     - high
     - four timing replicas in parallel average the replica's part; the cell's own read current
       still spreads the swing (signoff/pending, swing_mismatch)
     - own row swing_mismatch (ten fixed-seed samples of the slice at fs_cold)
   * - C9
     - the register clock's delay after SENSE is the master's only time to follow a zero's o2,
       which settles near SENSE: a clock 60 ns faster at ss_cold flipped Q back at tt
     - high
     - none kept: the six-stage clock of ce2d03c stays; four stages left 10 ns at tt and lost the
       trim window's low codes, a faster clock lost the reads after a write (failures 46, 51, 52)
     - open (development runs and the clean-clone run of ccd3df0); three of ten mismatch samples at fs_cold read a bit wrong on the
       slice, one at 57% swing (signoff/pending, swing_mismatch)
   * - C10
     - at fs, 0.55 V, 70 C the timing block's NAND3s lose to the off-leakage of their lvt
       pull-ups, so no precharge and no read
     - high (a crossing the specification's ranges allow)
     - open: wider NMOS stacks or longer pull-ups in every NAND of the timing block (failures 44)
     - read slice at the crossing with the timing block's nodes saved (development run)
   * - C11
     - the model's capture stage is measured with the master settled, so after the register's
       change the model runs 19% fast at tt
     - medium
     - the capture is measured on the model bench's stages deck, whose SENSE comes from the
       timing block with the bitlines still moving; the separate capture deck is gone
       (failures 50, 55)
     - closed: model_agreement 0.9 to 3.3% at the five corners on the read buffer of failures
       54 (development runs of the model bench)
   * - C12
     - the read buffers' register clock comes back low 40 ns after the next precharge ends at
       sf_cold (margin 1.19 at ss_cold): its resting-high stages pull up through
       pfet_01v8_lvt 0.42/1 into the drawn column's wiring
     - medium
     - those pull-ups at 0.84/0.5, the same gate area, so the clock's rise after SENSE is kept;
       own row ck_return, at least 2 (failures 53)
     - closed: timing bench 2.14 at ss_cold, the least of the five corners (clean-clone run of 55b74b0)

Review of the second step, and of the cell change
-------------------------------------------------

Findings D1, D2 and W1 to W5 of the design review ("Review of the second step, and of the cell
change it brings"), which read the landed project and the cell change that the plan makes
(architecture, "Change at the second review"). Each finding below has
the repair made here and the run that shows it. "Development run" means ``signoff sim`` on the
committed cells, with the drawn column extracted wherever a bench holds a column; the
clean-clone sign-off run is named in the README.

.. list-table::
   :header-rows: 1

   * - id
     - finding, briefly
     - repair
     - run that shows it
   * - D1
     - the latch pulled up through pfet_01v8_lvt 0.84/1, which the specification does not allow;
       standby 0.57 uA at ff_hot and 2.02 uA at fs, 0.55 V, 70 C
     - latch of nfet_01v8 and pfet_01v8 only: pull-ups 0.42/0.35, pull-downs 1/0.5 (failures
       60); write through pfet_01v8_lvt 0.84/0.35 access devices on WWLB, idle at VDDD and active
       at VSS, from a per-row shift in the row driver
     - closed at the five corners: write 3.4 to 114.7 ns (ss_cold the worst) with the real row
       driver, write driver, dummy row and the drawn column's wire (development runs); standby
       0.255 uA at ff_hot, 0.271 uA with the level shifters' VDDD (clean-clone run of d89674f,
       the decoder of failures 63 included); hold margin 186.8 mV at mean minus three sigma
       (development run);
       standby 0.911 uA at fs, 0.55 V, 70 C (docs/crossings.md)
   * - D2
     - the macro under mismatch failed at ss_cold and the slice's swing at fs_cold fell below 40%
       in five samples of ten; the 0.6/0.35 read stack spreads 18%
     - read stack nfet_01v8_lvt 2/0.8 from its own 150-sample Monte Carlo (Read port and read
       buffer under mismatch: 236 nA at fs_cold, 6.0% sigma over mean, the cell at mean minus
       4 sigma swings 40% of VDD in 171 ns); stage 1 kept at 0.42/0.35, its trip spreading
       about 12 mV against trim steps of 45 to 170 mV at the window's edges (failures 57, 59)
     - slice at fs_cold, ten fixed-seed samples: 60.2 to 72.5% of VDD, nominal 67.1%
       (development run, own row swing_mismatch). Open for the macro: make macro-mismatch on
       7ed325c (docs/macro_mismatch.md) read every bit right with the flag clear in all five
       samples at fs_cold; at ss_cold two of five read right, two set the flag (1 and 85 bits
       wrong) and one read 6 bits wrong, and the nominal run read word 0 wrong after each write,
       which the decoder of failures 63 mends (nominal ss_cold then reads right, development
       run); the ss_cold samples are not run again on it (signoff/pending, macro_mismatch)
   * - W1
     - with PMOS access the high write bitline gives the rising node its whole charge and sags
     - write driver: cross-coupled keepers pfet_01v8_lvt 3/0.35 and data-gated holds 5/0.35 on
       each line
     - write bench (real wdrv, the drawn column's 12.5 and 9.9 fF write bitlines, the read device
       on q): the high line's sag 3.2 to 4.3% of VDD at the five corners, wbl_sag_pct
       (development runs)
   * - W2
     - with MR2 in the middle of the stack a read of a one draws charge from q
     - stack reordered RBL-MR1(RWL)-a-MR3(RWL)-b-MR2(q)-VSS; MP10 still holds a
     - swing bench prints q_dip_mv: q falls 5.6 mV during the read at fs_cold, 5.0 to 6.5 mV
       over ten mismatch samples (development run); the read-port Monte Carlo checked q within
       10% of VDD in every sample
   * - W3
     - a VDDD decode fed by VDD-level selects leaves its PMOS on; fed by the controller's address
       it changes while old data is on the bitlines
     - WWLB from a per-row shift of (SEL and WLENW), built as lvlup, in wldrv; its last stages
       stacked for the standby rule (failures 62)
     - write bench at fs_cold, VDDD 1.95 V: write 46.9 ns, WWLB's far end 45.0 ns after WLENW
       (development run); back-to-back writes to rows 0 and 5 in the timing bench, which prints
       the lowest unselected WWLB (wwlb_low_unsel_pct)
   * - W4
     - write-bitline pull-downs and other single devices holding a rail in standby would leak
     - write driver's three-high stack kept; the row driver's and the dummy row's WWLB stages
       stacked; the shifter's hvt keeper stays single, as in lvlup (5.5 pA at ff_hot)
     - standby bench at ff_hot: 0.255 uA from VDD, 0.271 uA with VDDD (clean-clone run of
       d89674f; 0.112 uA before the decoder's stronger inverters of failures 63); one parked row
       driver's operating point at ff_hot (failures 62)
   * - W5
     - the larger read stack loads RWL about three times as much
     - RWL pull-up 1.5/0.35 and 1.8/0.5 on RVDD, pull-down 4/0.35; rvdd header 48 um and decap
       8.1 pF
     - benches/unit_rvdd.sp: RVDD falls 2.6% of VDD during a read at sf_cold (2.0 to 3.7% at the
       five corners); benches/unit_wldrv.sp: RWL's far end 70 ns after WLENR at sf_cold
       (development runs); standby above
