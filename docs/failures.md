# Design failures

Each failure met while designing: symptom, cause, fix, and the run that showed it. Runs are
schematic-level ngspice runs unless a note says otherwise; "unit bench" runs used the decks in
benches/unit_*.sp through a development configuration of `signoff sim`.

## 1. Kit cells on the 0.55 V core never capture
- Symptom: sky130_fd_sc_hd__dfxtp_1 at 0.55 V did not capture within a 4 us period at ss, sf and
  fs cold; its inverter's edges took microseconds.
- Cause: the kit's cells pull up with pfet_01v8_hvt, 0.08 to 0.17 nA/um near 0.55 V cold.
- Fix: the controller and user port sit on VDDD (design review R7); the core is hand-made.
- Run: `make tables` (char/tables/kitcells.csv, docs/device-tables.md).

## 2. Input latch and decoder too slow at sf_cold
- Symptom: the inlatch took over 1 us to open, and 1.2 us to follow a falling input, at sf_cold;
  rowdec's SEL came 765 ns after its input.
- Cause: pull-ups in pfet_01v8 at minimum length give 6.9 nA/um at sf_cold (1.75 at L 0.18).
- Fix: pull-ups in pfet_01v8_lvt at L 1 (36 nA/um at sf_cold, 2.1 nA/um off at ff_hot).
- Run: benches/unit_inlatch.sp and benches/unit_rowdec.sp at sf_cold.

## 3. Write driver's line fell too slowly at fs_cold
- Symptom: the pulled-down write bitline took over 86 ns to reach 10% at fs_cold with W = 2.
- Cause: the slow NMOS of fs against the bitline and the cells' pull-ups.
- Fix: the series stack at W = 3 in nfet_01v8_lvt L 0.35.
- Run: benches/unit_wdrv.sp at fs_cold.

## 4. RVDD sagged during reads
- Symptom: with a 10 um header, RVDD dropped 2.6% on average at sf_cold while 18 bitlines
  recharged.
- Cause: header too narrow for the bitline recharge, no local charge store.
- Fix: 20 um header (4 x 5 um pfet_01v8_lvt) and a 4 pF kit MIM decap on RVDD.
- Run: benches/unit_rvdd.sp at sf_cold.

## 5. Dummy row did not track the rows
- Symptom: RWLD rose 16% ahead of the real rows at fs_cold, and fell 10 ns before them with a
  pull-down twice as wide.
- Cause: the dummy row's NOR2 had single devices where a row driver has a series pair, and its
  last stage was sized apart from the rows'.
- Fix: each NOR2 pull-down branch is the row driver's series pair with its select device held on,
  and the last stage pulls down as the row driver does, so RWLD falls after the rows.
- Run: benches/unit_dummyrow.sp at fs_cold.

## 6. Deck measurements went stale
- Symptom: a loop of alterparam, reset and tran printed the same figures for every trim code, and
  `.meas ... param=` lines outside .control failed on sign-off's second evaluation.
- Cause: after reset, meas results of the earlier run stay under the same names (tran1.NAME), and
  a failed measure keeps its old value.
- Fix: one deck (or one circuit copy) per case; every measure inside .control; no reused names.
- Run: early window sweeps on the read slice at tt (their results were discarded).

## 7. Write does not settle at ss_cold and sf_cold
- Symptom: the cell flips within 11 ns at tt but settles to within 10% of the rails only after
  388 ns at ss_cold and 819 ns at sf_cold (limit 200 ns); tt 29 ns, ff_hot 6.5, fs_cold 65.
- Cause: the cell's pull-up (pfet_01v8 0.42/0.15) gives about 2.9 nA at sf_cold: the last 10% of
  the rising node is slow.
- Fix: see entries 32 to 36.
- Run: benches/write.sp through a development configuration, every corner.

## 8. Bitcell write access at fs_cold
- Symptom: with an nfet_01v8 access device the cell did not write at fs_cold unless the device
  was 4.7 um wide.
- Cause: fs gives nfet_01v8 7.6 nA/um against the fast pull-up's 179 nA/um.
- Fix: access device nfet_01v8_lvt at L 0.8 (1320/309 nA/um at sf/fs), a deviation from the plan's
  nfet_01v8 that keeps the cell small.
- Run: bitcell write runs at fs_cold (benches/write.sp).

## 9. Sense too late: every trim code passed
- Symptom: on the read slice at tt, with the timing replica as strong as a cell, SENSE came after
  both kinds of bitline had settled and every trim code read correctly.
- Cause: a late sense lets VGND reach ground at every code (design review R2).
- Fix: the timing replica runs with a fixed code of its trim leg (code 2), so SENSE fires at about
  60 to 75% of the bitline swing.
- Run: read slice at tt, one deck per code.

## 10. VGND held up by the zeros' stage-1 charge
- Symptom: zeros failed at every code below 4 or 5 and VGND stopped well above ground.
- Cause: the 16 stage-1 outputs start at VDD; those reading zero dump their charge into VGND as
  it falls (the second review's case on data-dependent VGND is real).
- Fix: the trim replica runs at four times the unit (scale = 4) and VGND carries a 300 fF kit MIM
  capacitor, so the zeros' share stays below a trim step.
- Run: read slice at tt, one deck per code.

## 11. Read buffer captured before stage 2 settled
- Symptom: zeros read as ones at some codes although stage 1 ended right.
- Cause: a zero's stage-1 output only follows VGND down once VGND is below about 0.2 V (MN1's
  body effect), and the register clock came one stage after SENSE.
- Fix: an eight-stage loaded delay from SENSE to the register clock, alternating VDD and RVDD
  stages so it slows with the corner as stage 1 does.
- Run: read slice at tt.

## 12. Inputs shorted to their latched copies
- Symptom: in the first whole-core run at tt, a word written with 0x0000 read back as 0xFFFF
  after the next write, and latched nets showed VDDD levels.
- Cause: SPICE names are case-blind. The core named the latched data d0 beside its input port
  D0 (likewise a0, we, re, trim0), and the timing block named its detected PREF pref: each was the
  port itself, so inputs bypassed the latches and the PREF detector closed a loop on PRE_N.
- Fix: inner nets renamed (ld0, la0, lwe, lre, ltrim0, prefd); tests/test_netlist_names.py fails
  on any inner net that differs from a port only in case.
- Run: whole core at tt through a development deck (write 0x0000 to row 2, 0xFFFF to row 3, read
  both).

## 13. Q never reached the user's port at ss_cold
- Symptom: the macro at ss_cold calibrated but no Q bit moved in any read; on the read slice the
  read buffer's Q fell at 2.9 us yet the level shifter's output stayed high at CLK fall.
- Cause: Q and QB pulled up through pfet_01v8 0.84/0.15 (about 9 nA at ss_cold) into the level
  shifter's 6/1 input gates, some 50 fF each.
- Fix: Q and QB pull up through pfet_01v8_lvt 1/1 (97 nA/um at ss_cold, 2.1 nA/um off at ff_hot).
- Run: macro at ss_cold (development run, before the Icarus tick change), read slice at ss_cold.

## 14. Time reversals between ngspice and Icarus
- Symptom: the macro at ss_cold printed "Error: time reversal ... in Icarus Shim VPI!" 14 times,
  which voids the run.
- Cause: when ngspice rejects a time step after the Icarus side has already advanced to it, the
  shim reports the step back (up to 44 ns here) as an error; at ss_cold the slow edges cause
  more rejected steps.
- Fix: the ngspice benches' Icarus top is built with 100 ns ticks (COSIM_COARSE), so a step cut
  back by less than one 50 ns step stays within a tick. The controller changes state only at
  CLK edges 2 us apart, so 100 ns of digital resolution loses nothing.
- Run: macro at ss_cold; tests/rtl/bench_cosim.sp rechecked with the coarse build.

## 15. SENSE early at fs_cold: swing 20%, every bit reads 1
- Symptom: on the read slice at fs_cold the bitline of a one had swung 20.5% of VDD at SENSE
  (limit 40); in the timing bench every bit read 1 at trim code 4 (16 errors), VGND at 0.34 V.
- Cause: the timing replica's detector is an lvt inverter whose PMOS is 22 times its NMOS at
  fs_cold (2 times at tt), so it trips with TBL still high.
- Fix: open; the detector's trip must not follow the P/N skew. Listed in signoff/pending.
- Run: swing bench at fs_cold (development run); timing bench at fs_cold.

## 16. Precharge back on while RWLD is still up at fs_cold
- Symptom: 373 ns of overlap between PRE_N low and RWLD above 10% of VDD at fs_cold.
- Cause: the RWLD-low detector (lvt NMOS 1.0/0.35 against lvt PMOS 0.42/0.5) trips with RWLD
  at 69% of VDD at fs_cold; at ff_hot it leaves 0.64 ns of margin.
- Fix: open (a weaker pull-up or a second low-trip stage). Listed in signoff/pending.
- Run: timing bench at fs_cold and ff_hot.

## 17. CLK to WLEN three times the budget at the cold corners
- Symptom: 200 ns at ss_cold, 256 at sf_cold, 136 at fs_cold (plan: 80 ns).
- Cause: eight loaded stages from CLK to WLEN (clock gate, precharge NAND, two PRE_N drivers,
  the PREF detector, the enable NAND with three series NMOS, the enable driver), about 20 to 40
  ns each at ss_cold.
- Fix: open: PREF straight into the enable NAND, wider enable drivers and NAND stacks (about 110
  ns estimated); the 80 ns budget may need another split. Listed in signoff/pending.
- Run: timing bench at ss_cold, with inner nodes saved.

## 18. Read energy three times the limit at tt
- Symptom: 6.4 pJ for the 0xFFFF read after 0x0000 (limit 2): 1.5 pJ from VDD, 5.0 pJ from the
  level shifters' VDDD.
- Cause: each level shifter takes 0.31 pJ a flip, ten times its budget: the current-limited
  cross-coupled pair conducts from VDDD for the whole of its slow crossing.
- Fix: open. Listed in signoff/pending.
- Run: macro at tt.

## 19. Back-to-back reads at ss_cold and sf_cold: the second keeps the word before
- Symptom: in the macro at ss_cold and sf_cold the reads of rows 5 and 14 returned the word of
  the read before (80 bits); the timing, window and wake benches failed the same way on the
  second of two reads in a row, while a read after a write or an idle cycle was right.
- Cause: the read buffer's capture clock ck stayed high from one read to the next. Its delay
  chain's rising stages (c1, c3, c5, ckb) pull up through pfet_01v8 0.42/0.15, about 5 nA at
  ss_cold, some 700 ns each; after SENSE falls, ck needs about 2.7 us to follow, longer than the
  precharge phase, so the master latch never opens for the next read. Seen with the inner nodes
  saved: row 5 written right, its bitline discharged, ck at 0.55 V throughout.
- Fix: open. Those nodes rest high in standby, so their pull-ups are on then and leak nothing:
  pfet_01v8_lvt at L 1 (97 nA/um at ss_cold, 2.1 nA/um off at ff_hot) gives about 100 ns a stage.
  Tried in a development copy of the cells only: the timing bench at ss_cold then read both words
  back without error (16 errors before). Not yet in cells/readbuf.spice; listed in signoff/pending.
- Run: timing bench at ss_cold with inner nodes saved (development run); macro, window and wake
  at ss_cold and sf_cold in the clean-clone sign-off run.

## 20. Read energy, attempt 1: mirror pull-ups, two input NMOS a side
- Symptom: the first form of the new shifter still took 61 fJ a rising flip at tt from VDDD (unit bench;
  the current-limited pair took 161 fJ on the same bench).
- Cause: each side was pulled down straight by an input NMOS and up by a current mirror from the
  other input, its diode branch cut by the latch; but the input NMOS pulling zb down still
  fought the keeper (pfet_01v8_hvt 0.42/0.5, on while z was low) until the mirror had lifted z
  (11 fJ), and zb fell slowly into the output inverter (18 fJ).
- Fix: attempt 2.
- Run: benches/unit_lvlup.sp at tt, with the VDDD supply split by branch in a development copy.

## 21. Read energy, attempt 2: pull-downs through the input NMOS
- Symptom: 45 fJ a rising flip at tt; 2.4 nA from VDDD at ff_hot in one static state, 1.1 nA at
  tt.
- Cause: each side now falls through the other side's pull-down (gate on the side that rose) in
  series with the one input NMOS, so the keeper never fights; but the diode at L 1 against a
  mirror at L 0.35 multiplies the armed input NMOS's leakage about 300 times in weak inversion.
- Fix: attempt 3.
- Run: benches/unit_lvlup.sp at tt and ff_hot.

## 22. Read energy, attempt 3: crowbar in the output inverter at fs_cold
- Symptom: 37 fJ a rising flip at tt, but 158 fJ and 62 ns at fs_cold.
- Cause: zb falls through the input NMOS (172 nA at fs_cold) over some 50 ns; the output
  inverter's pull-up, pfet_01v8_hvt 0.42/0.15 (fast at fs), conducts against its NMOS for most
  of that fall.
- Fix: output pull-up at L 0.35 (58 fJ at fs_cold). pfet_01v8_hvt at W 0.42 and L 0.45 to 0.6
  stops ss runs in the model's parameter check, and L 0.4 leaks 6 uA at ss_cold: L 0.35 it is.
- Run: benches/unit_lvlup.sp at tt and fs_cold, and at ss_cold for the model check.

## 23. Read energy, attempt 4: the macro within its limit at tt
- Symptom: none left at tt: the macro read 0xFFFF after 0x0000 for 1.65 pJ (limit 2): 1.12 pJ
  from VDD, 0.54 pJ from the level shifters' VDDD (3.9 pJ, 1.3 and 2.6, before), with 0 errors
  and 124 ns access. The aim of 0.3 pJ for the shifters is not reached.
- Cause of what is left: a rising flip charges z through the mirror (20 fJ at tt, the diode
  branch's share included) and OUT with the kit buffer's input (9 fJ); 29 fJ a flip on the unit
  bench, 34 fJ in the macro, where the read's window also holds the other edges of Q and QB.
- Fix: the cell as it stands: diode 0.42/1 into a mirror 0.84/0.35, minimum keepers, output
  pull-up at L 0.35, wiring estimated at 6 um on z and zb. Static VDDD current 0.09 and 0.74 nA
  a shifter at ff_hot; standby_total 0.286 uA at ff_hot (0.283 before).
- Run: benches/unit_lvlup.sp at the five corners and four crossings; macro at tt and standby at
  ff_hot through signoff/sram.toml (`signoff sim`, development runs).

## 24. Drawn column: precharge row, read-buffer order and the first resize trial
- Symptom: the first array failed DRC and LVS (a cap_var_lvt on PRE_N); the first whole column
  put 18.0 fF of wire on RBL; a trial resize (pull-ups pfet_01v8_lvt 0.42/0.35, write access
  nfet_01v8 0.6/0.5) failed DRC in the bitcell (diffusion overhang, poly neck, met1 and met2
  spacing).
- Cause: the precharge device (W 0.6) in a row planned for the cell's 0.42 um pull-ups ran its
  gate over the n-tap; the read buffer's first stage sat at the far end, so RBL's track ran the
  buffer's whole height; the generator stepped the diffusion at the node's centre, within
  0.25 um of the wider gate, narrowed a shared gate inside the gap, and put the WWL via stack on
  the gate of a short access device next to the bitline's via.
- Fix: the precharge row takes its height from the device; the first stage on top, next to the
  array (RBL 12.1 fF); the diffusion steps 0.25 um clear of the wider gate, a shared gate keeps
  its longer length across the gap, and the WWL stack keeps clear of the bitline's via.
- Run: `signoff run build/dev_layout.toml --only drc,lvs,pex` and `signoff extract`
  (development configuration of the drawn column; layout-level, no simulation).

## 25. Two drawn columns side by side fail DRC
- Symptom: two columns abutted at their width: nwell spacing 1.14 um (rule 1.27) and met1
  spacing 0.125 um at the supply straps.
- Cause: the array's wells and rails stopped at the cell's edge, short of the straps.
- Fix: wells, rails and the met3 lines run on to the column's edge; columns abut at a pitch of
  7.895 um, and the pair passes both decks.
- Run: development configuration with the pair as its only cell, `--only drc`.

## 26. Capture clock, attempts 1 to 3: a shorter chain and the register's own inverters
- Symptom: with the register clock cut to four stages after SENSE (pull-ups of the stages that
  rest high in pfet_01v8_lvt 0.42/1), the read slice at sf_cold read a zero as a one (2 errors);
  with the register's inner inverters mended, ss_cold failed the same way once SENSE came earlier.
- Cause: attempt 1: the master's inner inverter m2 pulls up through pfet_01v8 0.42/0.15 (2.9 nA
  at sf_cold); when ck rose m2 had reached 0.09 V, and the master's feedback, closed by ck, pulled
  m1 back up. Attempt 2: the faster SENSE path put SENSE 10 ns before a zero's o2 settled at
  ss_cold, and ck came 70 ns after that, before the master had flipped.
- Fix: m2 and s2 (and Q, QB) pull up through pfet_01v8_lvt 0.42/1 (attempt 2); the chain is six
  stages with 3 fF on c2 and c4 (attempt 3): ck comes 122 ns after a zero's o2 at ss_cold. The
  3 fF were dropped once the drawn column's wiring loaded the chain. On the drawn column the
  clock's return is still slow at the cold corners: the timing bench's ck_return_margin is 1.19
  at ss_cold and negative at sf_cold, where ck falls 40 ns after the next precharge ends
  (clean-clone run of ce2d03c); the reads stay right, and it is listed in signoff/pending.
- Run: read slice (benches/swing.sp with inner nodes saved, a development copy) at the five
  corners after each attempt: 2, 2 and 0 errors at the failing corner.

## 27. SENSE detector, attempts 1 to 3: a trip that follows the cells, not the PMOS
- Symptom: attempt 1, a Schmitt stage whose falling trip is a ratio of two pfet_01v8_lvt, fired
  SENSE at 815 ns at fs_cold (TBL at 3% of VDD); attempt 2, the same with wider devices, left a
  swing of 36% at fs_cold with 2 bit errors; each P-pulled detector fired late at ss_cold and
  sf_cold (TBL near 0) and early at fs_cold.
- Cause: near 0.55 V a detector's output rises by its PMOS current, so its effective trip on a
  falling TBL follows the PMOS's speed as much as its DC trip; in a 300 ns ramp a plain inverter
  tripped at 71% of VDD at fs_cold and 0.5% at sf_cold (transient runs of single detectors).
- Fix: attempt 3: TBL meets a source. A small node tdd, precharged with the bitlines, is
  discharged into TBL by an nfet_01v8_lvt whose gate is on RVDD, so it fires once TBL is about an
  NMOS threshold below RVDD, the read ports' own device type; an inverter follows. A weak keeper
  on tdd (pfet_01v8_lvt 0.42/1) held it against the NMOS at fs_cold and was left out. Swing on
  the read slice (schematic column): 49.4% at fs_cold, 61% ss_cold, 73% tt, 74% ff_hot, 99% sf_cold.
- Run: single-detector ramps at the five corners (development decks), then the read slice.

## 28. RWLD-low detector and the precharge overlap
- Symptom: the Schmitt stage of attempt 1 (input pair 0.42/2, feedback 2/0.35) never fired at
  fs_cold within 3 us; a middle sizing (input pair 0.84/1) left 41 ns of overlap at fs_cold.
- Cause: a deep trip needs a weak input pair against the feedback device, which then lifts the
  output by a few pA; the middle sizing tripped with RWLD at 24% of VDD.
- Fix: input pair pfet_01v8_lvt 0.6/1 against a 0.42/1 feedback device and 3/0.35 NMOS (trip
  10% at fs_cold, 23% at ff_hot in single-detector ramps, 0.5 us at sf_cold), and the PRE_N
  pull-down narrowed to 1 um so PRE_N leaves 90% of VDD later: overlap 0 at ss_cold, fs_cold and
  ff_hot (gaps 319, 81 and 11 ns).
- Run: timing bench at ss_cold, fs_cold, ff_hot and sf_cold (development runs).

## 29. CLK to WLEN, attempt 1
- Symptom: 200 ns at ss_cold (plan: 80).
- Fix tried: prefd next to the output of a 1 um enable stack, wider enable drivers, precharge
  NAND and PRE_N pre-driver: 133 ns at ss_cold, 88 fs_cold, 10 ff_hot (timing bench). The plan's
  80 ns is still missed: the path keeps eight stages, and the PREF detector waits for PRE_N near
  VDD by design. Two more attempts are owed, or another split of the 780 ns budget.
- Run: timing bench at ss_cold, fs_cold and ff_hot (development runs).

## 30. The drawn column slows the bitline against the timing replica
- Symptom: with the extracted column in the read slice, the swing at SENSE fell from 65.6 to
  50.3% at tt; with the off ports and replicas at the drawn pitch, to 43.6% at fs_cold.
- Cause: the drawn cell pitch along the bitline is 2.755 um, not 2: the extracted RBL is 12.1 fF
  a column against the estimate of 6.4, about 0.55 fF a cell.
- Fix: the off ports' and replicas' wire estimates follow the drawn pitch (0.55 fF a cell); a
  timing code of 1 gave 58.6% at fs_cold but SENSE 657 ns at ss_cold, so the code stays 2 and the
  timing replica's line is 84 pitches long: 48.5% at fs_cold, SENSE 598 ns at ss_cold.
- Run: read slice with the extracted column (signoff sim, development runs) at the five corners.

## 31. Swing under mismatch at fs_cold, attempts 1 and 2
- Symptom: ten fixed-seed mismatch samples of the read slice at fs_cold gave a swing at SENSE
  from 25 to 67% of VDD (4 below 40%), with one timing replica (nominal 48.5%).
- Cause: near threshold the read stack's current follows its threshold exponentially; the
  timing replica is one read port and one trim leg, the cell another, and each spreads the
  swing.
- Fix tried: attempt 1, four timing replicas in parallel on TBL with a line of 100 pitches:
  33 to 60% (4 below 40%; nominal 51.8%, but SENSE 639 ns at ss_cold against 598). Attempt 2,
  four replicas at 84 pitches, kept: 31 to 56% (6 below 40%; nominal 48.5%). The cell's own
  spread remains; a larger read stack (cell and layout) or a later SENSE (read access at
  ss_cold) are the next attempts. Listed in signoff/pending (swing_mismatch).
- Run: swing bench, `signoff sim ... swing --corner fs_cold --samples 10` (development runs).

## 32. Write settle, attempt 1: wider pfet_01v8 pull-ups
- Symptom: with pfet_01v8 pull-ups at L 0.15 widened to 1.26, 1.68 and 2 um the write settled in
  350, 330 and 321 ns at sf_cold (819 ns at 0.42 um); fs_cold stayed near 90 ns.
- Cause: the last 10% of the rising node is charged at small |Vds|, where these short devices
  lose most of their current (drain-induced barrier lowering): at sf_cold, |Vds| = 0.2 V, W 2
  gives 5.7 nA against 11.8 nA at |Vds| = VDD, and leaks 2.7 nA at ff_hot. The figure in entry
  7 was also wrong: pfet_01v8 0.42/0.15 gives 1.38 nA at sf_cold with |Vds| = VDD (3.3 nA/um,
  not the 1 um bin's 6.9) and 0.96 nA at |Vds| = 0.2 V; it leaks 0.49 nA at ff_hot.
- Fix: none from this bin; measured every candidate bin instead (benches/unit_pullup.sp).
- Run: benches/write.sp at sf_cold and fs_cold, unit_pullup at all five corners (development
  configuration, schematic).

## 33. Write settle, attempt 2: pfet_01v8_lvt pull-ups, the access device too weak at fs_cold
- Symptom: pfet_01v8_lvt 1/1.25 pull-ups settled the write in 135 ns at sf_cold, but at
  fs_cold the cell flipped only after 1.4 us (write_ns 1428). Wider access devices gave 558 ns
  (1/0.8), 231 ns (2/0.8), 747 ns (1/0.5) and 272 ns (2/0.5) at fs_cold.
- Cause: in pfet_01v8_lvt the fs current is about 40 times the sf one (pfet_01v8 0.42/0.15: 125
  times, but from a much lower sf current). Against a write at fs_cold (far node raised 0.15 V,
  |Vds| = 0.1 V) the 1/1.25 pull-up gives 188 nA; the 0.42/0.8 access device gives 162 nA there
  even at full Vgs and Vds. Across
  the lvt bins at L 0.8 to 1.5, settle time at sf_cold times this fight current stays near
  15 000 ns nA, so a faster settle always asks for a stronger access device.
- Fix: see entries 22 to 24.
- Run: benches/write.sp at sf_cold and fs_cold (development configuration, schematic).

## 34. Write settle, attempt 3: the write bitline held 53 mV above ground
- Symptom: with the access device at 2/0.8 the cell fought its pull-up for about 140 ns at
  fs_cold with both currents near 155 nA.
- Cause: the write driver's three-high stack (nfet_01v8_lvt 3/0.35) held the low line at 53 mV
  while it sank the access current, which cuts the access device's Vgs by as much. Weaker
  pull-downs (nfet_01v8 0.42/0.18 and 0.42/0.15) helped little: 395 and 391 ns against 428 ns
  (access 1/0.8, pull-ups 0.84/1.25).
- Fix: the write driver's stack at W 6 holds the line at 16 mV: 181 ns in the same case.
- Run: benches/write.sp at fs_cold with inner nodes saved (development runs, schematic).

## 35. Write settle, attempt 4: slow write wordline at sf_cold
- Symptom: pull-ups 0.84/1.25, access 1.5/0.5, write driver at W 6: 111 ns at fs_cold but
  182 ns at sf_cold, against 144 ns with the former access device.
- Cause: the larger access gates doubled the write wordline's load; its rise from WLENW took
  97 ns (48 before) and the flip came 65 ns after its midpoint.
- Fix: the row driver's write output at 3/0.35 (pull-up and pull-down) and its NAND2 stack at
  1.26: 171 ns at sf_cold. The pull-down grows with the pull-up so the write wordline still
  falls before RWLD, whose dummy row carries the former access load.
- Run: benches/write.sp at sf_cold and fs_cold (development configuration, schematic).

## 36. Write settle, attempt 5: settled within 200 ns at every corner
- Fix: pull-ups pfet_01v8_lvt 0.84/1 (23 nA at sf_cold, |Vds| = 0.2 V; 1.77 nA off at ff_hot),
  access nfet_01v8_lvt 2/0.5, pull-downs unchanged, the write driver's stack at W 6, the row
  driver's write output at 3/0.35 and its NAND2 stack at 1.26.
- Figures: write_ns 18.6 ns at tt, 98.7 at ss_cold, 8.4 at ff_hot, 152.9 at sf_cold, 91.7 at
  fs_cold, the cell writing both ways at each; hold margin 83.6 mV mean minus three sigma (50
  samples, tt, 0.55 V, 70 C; 115 mV before); standby_ua 0.614 uA at ff_hot (0.281 before; standby_total_ua 0.616).
  The write wordline falls to 10% of VDD before RWLD by 13 ns at tt, 3.3 ns at ff_hot, 9.2 ns at
  sf_cold, 109 ns at ss_cold and 188 ns at fs_cold (27 ns at sf_cold and 4.3 at ff_hot with the
  former cell).
- Open: the dummy row still carries 32 gates of 0.42/0.8, a third of a real row's access load
  now; only the larger row pull-down keeps RWLD falling last.
- Run: `signoff sim signoff/sram.toml write --corner tt,ss_cold,ff_hot,sf_cold,fs_cold`, `signoff
  sim signoff/sram.toml snm --corner tt --samples 50 --at vdd=0.55 --at temp=70`, `signoff sim
  signoff/sram.toml standby --corner ff_hot`; RWLD margins from benches/write.sp rerun with two
  extra measures (development runs). All schematic-level.

## 37. Drawn column after the pull-up and write access resize
- Symptom: with pull-ups pfet_01v8_lvt 0.84/1 and write access nfet_01v8_lvt 2/0.5,
  layout/column.py drew a 7.225 by 4.575 um cell that failed DRC in Magic (diff/tap.2, poly.2,
  poly.1b, licon.11) and KLayout (poly.2, licon.5), and LVS (MPQB drawn 1.49/0.84).
- Cause: the qb node stood half a poly-contact pad (0.425 um) from the pull-down's gate
  centre, whatever the pull-up's length, so MPQB's 1 um gate ran over the qb contact; the 2 um
  access device alone set the NMOS row's height.
- Fix: the storage nodes keep half the pull-up's length plus the contact spacing from the
  shared gate; each access device is drawn as four fingers of 0.5 um (bitline contacts joined by
  an li bar under the storage contacts, gates by a poly bar), so the cell is 12.075 by 3.175 um
  and the column pitch 13.275 um. RBL carries 0.59 fF a cell, 12.9 fF on the whole column.
- Run: `python3 layout/column.py && signoff run signoff/column.toml -j 4`: drc, lvs, pex and
  faults pass; column_read (colread on the extracted column) gives 668.8 ns at fs_cold against
  the 350 ns bar (696.4 ns on the former 4.575 um drawing). `signoff extract` on a development
  configuration of the bitcell, array and column for the wiring figures (layout-level).

## 38. The crossing fs, 0.55 V, 70 C
- Symptom: `make crossings` (docs/crossings.md, commit 8703f45): on the read slice at fs_hot
  SENSE never fires (no swing figure), the timing bench measures no overlap for the same
  reason, and standby reaches 2.02 uA (0.60 at ff_hot, 0.65 V). Every other row met at the six
  crossings.
- Cause: not yet shown with inner nodes. SENSE: the detector node tdd is likely held up by the
  off-leakage of its pfet_01v8_lvt precharge device at a hot fast-PMOS corner, as the keeper of
  entry 27 held it at fs_cold. Standby: the cells' pfet_01v8_lvt 0.84/1 pull-ups (entry 36) leak
  most at fast PMOS and hot.
- Fix: open; listed in signoff/pending (crossing_fs_hot).
- Run: make crossings, schematic blocks with the drawn column extracted.

## 39. The stock flow's LVS does not run
- Symptom: `make lvs` of the stock OpenROAD flow on the routed controller stopped before
  comparing: KLayout 0.30.8 reported a pin-count mismatch (6 expected, 7 given) while reading the
  flow's netlist joined with the platform's sky130hd.cdl, in sky130_fd_sc_hd__macro_sparecell.
- Cause: the platform's cell netlist as installed on this machine; the controller's own netlist
  was not reached.
- Fix: none in the project; flow/run.sh leaves the flow's LVS out and says so. Routing (the
  detailed router's violations) and timing at the slow and fast Liberty are judged (bench flow).
- Run: the flow's `lvs` target on the work folder of `make flow` (layout-level, the controller
  only).

## 40. Model bench, attempt 1: the model read a one as a zero at trim code 4
- Symptom: in the first runs of the model bench at tt the model's bitline swing at SENSE was 94%
  of VDD against 63% on the read slice; once that was mended, the model read row 1's one as a
  zero at code 4 (its bitline at 0.33 V at SENSE against a trip of 0.30 V), where the slice
  reads it with the bitline at 0.22 V.
- Cause: the block decks held the four timing lines' trim pins low, while the core ties TRIM1
  high (their fixed code 2), so the line's current was half and SENSE twice as late. Then the
  model started the data bitline with RWLD, which is up 7 ns after the row's wordline at tt, and
  its timing-line equation (the DC current against the ramp capacitance) gave 37.5 ns from RWLD
  at 90% to the detector's trip where the block deck took 43.6 ns.
- Fix: the timing lines at code 2 in every deck; the row's lead over RWLD (t_row_lead) in the
  data bitline's time; the timing line's capacitance taken with RWLD high, so the ports' inner
  nodes count (274 against 284 fF at ff_hot). The remaining gap stays in the access figure.
- Run: `signoff sim signoff/sram.toml model --corner tt` and a copy of its stages deck with
  extra measures (development runs, schematic blocks with the drawn column extracted).

## 41. Model bench: the capture deck gave no rising Q at ss_cold
- Symptom: the capture deck (SENSE to Q on the extracted column) measured no rising Q at
  ss_cold.
- Cause: the column's park device (nfet_01v8 0.42/0.15) held the bitline at 0.54 V after
  450 ns at ss_cold; with a bench pull-down and VGND grounded from the start, stage 1 of the
  one's buffer was pulled low before its bitline fell, and its keeper (pfet_01v8 0.42/0.15) had
  restored o1 to only 0.16 V 450 ns later.
- Fix: a bench nfet_01v8_lvt takes the bitline down, and VGND falls only after it, as the trim
  replica's VGND does in a read.
- Run: the bench's capture deck at ss_cold with inner nodes saved (development run).

## 42. Model bench: leakage counted as capacitance at ff_hot
- Symptom: at ff_hot the ramp gave 49.5 fF for the column's fixed bitline load (8.6 fF at tt)
  and 427 fF for the timing line (295 fF at tt); at fs_cold the zeros' stage-1 outputs came out
  negative.
- Cause: the charge over the 300 ns window included leakage of up to 0.4 uA; at fs_cold a
  zero's stage-1 output was still following VGND at the window's end, so its current there was
  no static leakage.
- Fix: the static current at both ends, linear in the level, is taken off; the timing line is
  ramped down and back up, so its current cancels; the zeros' share is the plain difference of
  the charges with 16 ones and 16 zeros, whose replica leakage cancels.
- Run: `signoff sim signoff/sram.toml model --corner ff_hot,fs_cold` (development runs).

## 43. The model's trim window is wider than the transistors'
- Symptom: the model reads its 15 random words and their complements right at 6 or 7 codes of
  1 to 7 at every corner, where the window bench on the whole core finds 4 or 5; no one ever
  fails in the model.
- Cause: the model's read buffer trips where its DC transfer does (stages 1 and 2 with VGND
  held). In a read, VGND falls while the bitline of a one is still high, so stage 1 of a one is
  pulled toward VGND before its bitline has fallen; the DC trip does not see that.
- Fix: open, listed in signoff/pending (model_trip): a trip taken in a transient with VGND
  falling at each code's rate.
- Run: `signoff sim signoff/sram.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_cold`;
  window bench figures from the README's sign-off run of ce2d03c.

## 44. The crossing fs, 0.55 V, 70 C: cause shown
- Symptom: entry 38. With inner nodes saved on the read slice at the crossing (a development
  copy of the slice deck), PRE_N never falls in the precharge phase: before the read it stands
  at 0.55 V, the sense latch stays set from power-up, slb low keeps WLENR off, and no read
  wordline rises. The write enable WLENW also rises at CLK rise of a read.
- Cause: the precharge request prn is a NAND3 of three nfet_01v8_lvt 0.42/0.35 in series against
  three pfet_01v8_lvt pull-ups in parallel (1.0/0.35 and two 0.42/0.5). At fast PMOS and 70 C the
  off pull-ups leak more than the slow-NMOS stack conducts, so prn sits at 0.50 V with every
  input asking for it low. The write enable's NAND3 loses the same way. The SENSE detector's
  node tdd also sagged (its pfet_01v8_lvt 0.42/0.35 precharge device against XITND), and a
  0.42/1 precharge device mended that node alone (SENSE's detector then fired), but the read
  still never starts.
- Fix: open. Every NAND of the timing block whose lvt pull-ups are wider than its stack's NMOS
  needs the NMOS stack wider or the pull-ups longer; listed in signoff/pending
  (crossing_fs_hot).
- Analysis since: one device each at fs, 0.55 V, 70 C (a development deck, W 1 um):
  nfet_01v8_lvt L 0.35 conducts 693 nA on; pfet_01v8_lvt with its gate at its source leaks
  541 nA at L 0.35, 126 nA at L 0.5 and 8 nA at L 1; pfet_01v8 leaks 1.4 pA at L 0.35 and
  8.8 nA at L 0.15. So at this crossing an off lvt pull-up of L 0.35 is nearly as strong as an
  on lvt pull-down of the same width. The precharge request's NAND3 alone (the same deck)
  settles at 0.536 V with its stack at 0.42 um, 0.493 V at 1.0 um and 0.254 V at 2.0 um: a
  wider stack alone does not mend it. The same count fails the sense latch (one 1.0/0.35
  pull-up against two 0.42 in series), PREF's second inverter (1.0/0.35 against 0.42) and
  the read enable's NAND4. The mend is a pass over the whole timing block: pull-ups that only
  restore a resting level (rwldn, s1, RE, WE inputs) in pfet_01v8, and the timed ones at
  L 0.5 to 1 with the delay they add taken at sf_cold.
- Run: read slice with the timing block's nodes saved, fs, 0.55 V, 70 C (development
  configuration with the crossing as a corner), before and after the tdd change.

## 45. CI time, attempts 1 and 2
- Symptom: 86 minutes with six runs at a time (entry 38's run), against 45.
- Attempt 1: the lowv run now takes a shorter sequence (the checkerboard and its inverse on two
  words, then the marked 0xFFFF read after 0x0000): 34 cycles of 12 us instead of 43, about a
  fifth of its 43 CPU minutes.
- Attempt 2: a profile of the whole-core decks. Run by hand without signoff's start-up file, the
  macro deck spent 739 s in ngspice's subcircuit expansion (the kit's 180 model bins per device
  type are copied for each instance, quadratic in the device count: 1.4 s for 300 devices, 148 s
  for 3000). signoff's start-up file already sets ngbehavior=hsa, which takes 33 s for the same
  deck, so the sign-off runs spend their time in the transient: about 250 time points a 4 us
  cycle and 0.2 s a point, some 43 cycles a macro run. Nothing was saved there.
- Cause: five macro runs of 36 minutes, two wake runs of 33, five window runs of 12 to 21 and the
  lowv run, on six lanes; the plan's 4 us clock and the 16-cycle search fix the cycle count.
- Fix: open (signoff/pending ci_time).
- Run: `/usr/bin/time ngspice -b` on copies of the macro deck cut to 24 us, with and without
  signoff's start-up file; flat decks of 300, 1200 and 3000 nfet_01v8 under each ngbehavior.

## 46. Read access, attempt 2: the register clock and the slave
- Symptom: read access 1216 ns at ss_cold (entry 38's run); on the read slice at ss_cold SENSE
  came at 617 ns, the register clock 232 ns after it, the slave's s1 71 ns later and the
  outputs and level shifter another 220 ns; at sf_cold the clock took 359 ns and s1 200.
- Cause: the six clock stages pulled their resting-high nodes up through pfet_01v8_lvt 0.42/1
  (97 nA/um at ss_cold, 36 at sf_cold, where L 0.35 gives 1272 and 653) and loaded the stage
  before with a 1 um long gate; the slave's input stack (0.42/0.5 in series from RVDD) lifted s1
  into the L 1 gates of s2 and Q.
- Fix: four stages; the resting-high stages (c1, ckb) pull up through 0.42/0.35, on while they
  rest, so their leakage never counts; the slave's input stack is 0.84/0.35. Read slice: the
  read of 0 at 836 ns at ss_cold (1137 before) and 579 at sf_cold (1242); the capture clock's
  return margin 2.42 at ss_cold, 5.32 sf_cold, 22.3 tt, 4.91 fs_cold (timing bench; 1.19 and
  negative before). A further step, the c2 and ck pull-ups at 0.84/0.5, let ck rise 10 ns after a
  zero's m1 had reached a fifth of its fall at tt, and the master's feedback pulled m1 back: the
  read of 0 flipped Q back at 260 ns. It was not kept; at tt the kept chain gives ck 10 ns after
  m1 reaches 20% of VDD (94 and 104 ns), the thinnest of the corners (130 ns at ss_cold).
- Not kept: entry 52.
- Run: read slice with inner nodes (development copies of benches/swing.sp) at ss_cold, sf_cold,
  fs_cold and tt; timing bench at ss_cold, sf_cold, tt and fs_cold (development runs).

## 47. CLK to WLEN, attempt 2
- Symptom: 141 ns at ss_cold and 191 at sf_cold (timing bench, development runs).
- Cause: clki, which gates three enable stacks, rose through pfet_01v8_lvt 0.42/0.5 (70 ns at
  sf_cold), and the read enable's four-high stack of 1 um took 44 ns from prefd at ss_cold.
- Fix: clki pull-up 1.0/0.35 (from RVDD, off in standby) and the stack at 1.5 um. Read slice:
  WLENR at 94 ns at ss_cold (120 before), 71 at sf_cold (151), 63 at fs_cold; 26.4 ns at tt on
  the whole core (timing bench). The plan's 80 ns is met at sf_cold and fs_cold on the slice but
  not at ss_cold, where PRE_N reaches the far end at 43 ns and prefd at 62.
- Not kept: entry 52.
- Run: read slice with the timing block's nodes saved (development copy) at ss_cold, sf_cold and
  fs_cold; timing bench at tt.

## 48. Read energy, attempt 2: the level shifter's inputs overlapped
- Symptom: 3.57 pJ at tt (1.72 from VDD, 1.85 in the level shifters), against 1.65 in the
  shifter's development run.
- Cause: with inner nodes on the whole macro at tt (a development copy of benches/macro.sp), the
  sixteen shifters drew 1.47 pJ in the 200 ns after the marked read's SENSE: Q rose through its
  inverter 12 ns before QB fell (93 ns at ss_cold), and while both inputs stood high each
  shifter's mirror fought the pull-down of its other side. VDD's 1.74 pJ is mostly the
  precharge that follows (0.54 pJ in 60 ns after PRE_N falls) and the access's start; not split
  by block yet.
- Fix tried: a cross-coupled NOR pair for Q and QB (break before make): the slice's four flips
  took 0.148 pJ against 0.272, but the read of 1 came 119 ns later at ss_cold. Kept: the slave's
  own nodes drive the shifter (QB is the slave's input node, Q its inverter), so for a one INB
  falls a stage before IN rises, and the output inverters are gone: 0.135 pJ for the four flips
  at tt, the read of 1 at 959 ns and of 0 at 739 on the slice at ss_cold (982 and 822 before).
  Standby 0.569 uA at ff_hot (0.602 before).
- Not kept: entry 52.
- Run: macro with inner nodes at tt and ss_cold, then the read slice with both registers preset
  opposite (development copies) at tt and ss_cold for each variant; standby bench at ff_hot.

## 49. Read access, attempt 3: the register's clock against its master
- Symptom: after entries 46 to 48 the macro read in 1030.5 ns at ss_cold (read of 1; 819.4 for a
  read of 0) in a development run, against 1000; on the slice SENSE came at 599 ns and the
  register clock 160 ns after it.
- Cause: the clock's two rising stages (c2, ck) pull up through pfet_01v8_lvt 0.42/0.5 from
  RVDD. Making them faster alone broke the read of 0 at tt (entry 46): the master's pull-down
  (nfet_01v8_lvt 0.42/0.35 in series) follows a zero's o2, which settles near SENSE.
- Fix: c2 and ck pull-ups 0.84/0.5 and the master's pull-down stack 0.84/0.35 together. Read
  slice: the read of 1 at 879 ns and of 0 at 719 at ss_cold (959 and 739 before), 552 and 360 at
  sf_cold, 1073 and 873 at fs_cold; ck rises 16 ns after a zero's m1 has reached 20% of VDD at tt
  (10 before), 86 at ss_cold, 105 sf_cold, 132 fs_cold.
- Not kept: entry 52.
- Run: read slice with both registers preset opposite (development copy of benches/swing.sp)
  at tt, ss_cold, sf_cold and fs_cold; the macro at ss_cold (development run): 960.3 ns for a
  read of 1 and 797.2 for a read of 0, 0 errors, read_access met. Not kept: entry 51.

## 50. The model's capture stage after the register's change
- Symptom: model_agreement 19.0% at tt (model 104.2 ns, slice 128.7 ns), 7.2% before the read
  buffer's changes of entries 46 to 49 (development runs of the model bench).
- Cause: the model bench measures SENSE to Q on a register whose master settled long before
  SENSE (its capture deck raises SENSE at 1.6 us). In a read the master follows a zero's o2,
  which settles near SENSE; with the faster register clock the slave now waits for the master at
  tt, which the capture deck does not see (about 25 ns).
- Fix: open: the capture deck should raise SENSE with the bitlines and VGND still moving, as the
  timing replica does. With entry 52 the read buffer is that of ce2d03c again, and so is
  model/params_tt.txt (the model bench's tt file for those cells).
- Superseded: entry 52.
- Run: `signoff sim -j 1 signoff/sram.toml model --corner tt` (development run). With the
  register clock of entry 51 the row is met again at the five corners: 14.1% at tt, 5.4 ss_cold,
  13.9 ff_hot, 5.7 sf_cold, 4.7 fs_cold (development runs), with little room at tt and ff_hot.

## 51. The register clock of entry 49 lost every word read after a write at sf_cold
- Symptom: the clean-clone sign-off run of ccd3df0 (cells of entry 49) read 0x0000 for word 0 at
  sf_cold in both reads that follow a write (0xAAAA and 0x5555 expected; 16 bit errors); every
  other read at sf_cold, and every read at the other four corners, was right, and read access at
  ss_cold was 960.3 ns. A further step, the master's pull-up at 0.84/0.35, lost a zero at tt on
  the read slice (Q flipped back 358 ns after CLK) and was dropped.
- Cause: not shown with inner nodes. Every failing read is the first after a write, and all its
  ones read as zeros, so the likely cause is the register starting such a read at a zero: in a
  write cycle RWLD is high for the whole high phase and the trim replica holds VGND down, each
  read buffer's o1 is pulled to VGND and the master, transparent, follows; in the next read a
  one's m1 must rise again through the master's pfet_01v8_lvt 0.42/0.5 stack, slowly at the
  slow-PMOS corner, and the faster clock caught it still low.
- Fix: the register clock and the master return to entry 48's sizes (c2 and ck pull-ups 0.42/0.5,
  master pull-down 0.42/0.35). With them the macro read in 1030.5 ns at ss_cold with 0 errors
  (development run), so read_access is missed again and listed. The read after a write needs its
  own margin (VGND and the masters restored before the read, or a master that starts at a one)
  before the clock can be made faster.
- Superseded: entry 52.
- Run: clean-clone `bash .ci/run` of ccd3df0 (macro at sf_cold); read slice with both registers
  preset opposite at tt and sf_cold (development copy); the macro at sf_cold with the restored
  sizes (development run, figure below when it ended).

## 52. The read buffer and timing changes of entries 46 to 51 were not kept
- Symptom: with entry 51's register clock restored to entry 48's sizes (the four-stage clock,
  the slave's nodes to the level shifter, the timing block of entry 47), the window bench found
  2 codes at tt (3 at ff_hot) against the 3 asked, 4 and 5 in the clean-clone run of ce2d03c; the
  clean-clone run of ccd3df0 had found 2 at tt and 1 at ff_hot, and 17 errors in the wake run at
  ss_cold.
- Cause: not shown with inner nodes. The four-stage clock leaves the master 10 ns at tt after a
  zero's m1 reaches 20% of VDD at the nominal trim code (entry 46); at the weaker codes VGND falls
  later, a zero's o2 with it, and the clock catches the master before it has followed, so zeros
  fail at the low codes.
- Fix: cells/readbuf.spice and cells/timing.spice are those of ce2d03c again, whose clean-clone
  run met function, trim_window and wake at every corner; read_access (1216 ns) and read_energy
  (3.57 pJ) stay listed with the analysis of entries 46 to 51. The register clock can be made
  faster only with a capture margin that holds at every trim code and after a write; the model
  bench (model_agreement 3.1 to 11.4% on these cells) and the logic bench are unchanged by the
  return.
- Run: window bench at tt and ff_hot with entry 51's cells (development runs); clean-clone run of
  ccd3df0.

## 53. The register clock's return, attempt 2: pull-ups of the same gate area at L 0.5
- Symptom: the read buffers' register clock came back below 10% of VDD with a margin of 1.19 on
  the precharge phase at ss_cold and 40 ns after the next precharge ended at sf_cold (timing
  bench, clean-clone run of ce2d03c), against the 2 asked.
- Cause: on a read slice with two reads (a development copy of benches/swing.sp, 20 ns steps),
  the return took 1256 ns at ss_cold and 1937 ns at sf_cold from the start of the precharge:
  214 ns for SENSE to fall at sf_cold, then 233 ns for c1, 381 for c3 and 691 for ckb to rise
  through their pfet_01v8_lvt 0.42/1 pull-ups into the drawn column's wiring, and 417 for ck
  to fall below 10%.
- Fix: the three pull-ups at 0.84/0.5, the same gate area, so SENSE, c2 and c4 carry the same
  load and the clock's rise after SENSE is kept (the capture margin that entries 46 to 52 lost).
  The return takes 519 ns at ss_cold and 388 at sf_cold (margins 3.7 and 5.0 on the slice); the
  clock's rise after SENSE is 231.9 ns at ss_cold (229.7 before) and, with 2 ns steps at tt,
  26.2 ns (25.9 before); a zero's m1 reaches 20% of VDD 13.6 ns before ck rises at trim code 3
  and 22.1 at code 4 (12.9 and 21.4 before). The timing bench now holds it as an own row,
  ck_return (at least 2).
- Run: the two-read slice at ss_cold, sf_cold and tt (development copy, 20 ns and 2 ns steps);
  timing bench at sf_cold and ss_cold, window bench at tt, ff_hot and fs_cold, macro at tt,
  ss_cold and sf_cold and wake at ss_cold with entries 53 and 54 together (development runs,
  figures in entry 54).

## 54. Read energy, attempt 3: the slave's own nodes drive the level shifter
- Symptom: 3.57 pJ at tt against 2 (1.85 pJ in the level shifters' VDDD); entry 48 found the
  shifters' inputs overlapping on a read of ones, and its fix went out with the faster register
  clock of entry 49 (entry 52).
- Cause: entry 48. The two output inverters (Q from s1, QB from s2) let Q rise before QB fell.
- Fix: entry 48's change alone, on the six-stage clock: QB is the slave's input node and Q its
  inverter, and the output inverters are gone (37 devices, the drawn read buffer 6.09 by
  33.78 um). On the slice at tt (2 ns steps) a flip each way takes 62 fJ of the shifters' VDDD
  against 142, and a read of 0 reaches Q at 123 ns against 143; at ss_cold (20 ns steps) the read
  of 1 at 1057 ns and of 0 at 977 (1077 and 1137 before). The capture margin is kept (entry 53).
  The unit level-shifter bench's stand-in follows the new driver: 29.6 fJ a rising flip and
  25.6 a falling one at tt.
- Figures with entries 53 and 54 together (development runs of 7d9ec4b, then the clean-clone
  run of 55b74b0 with the same figures): macro at tt 0 errors and 2.23 pJ (1.70 from VDD, 0.53
  from the shifters; 3.57 before), at ss_cold 1124.9 ns (1216 before), at sf_cold 0 errors
  after writes; window bench 5 codes at tt and ff_hot, 4 at ss_cold, sf_cold and fs_cold; wake
  0 errors at ss_cold and ff_hot; ck_return 2.14 at ss_cold and 4.30 at sf_cold.
- Run: as entry 53.

## 55. The model's capture stage, with SENSE's own edge
- Symptom: with entry 54's read buffer the model bench's model_agreement came to 18.5% at
  ff_hot (9.3% at tt, 6.0 sf_cold, 3.0 fs_cold, 4.6 ss_cold): the model's read of 0 at 33.6 ns
  against the slice's 41.2. Design review case C11 had owed a capture deck whose SENSE rises
  with the bitlines still moving.
- Cause: the capture deck gave SENSE a bench edge 1.6 us into the read, with the master long
  settled. A deck with the cells, the trim replica, the row driver and the dummy row, and SENSE
  at the read path's own delay after WLENR, still came to 15.4%: on the slice SENSE rises from
  10% to 50% in 1.9 ns (0.43 in the deck), c1 falls later, and the clock reaches ckb 3.6 ns
  later after SENSE; the timing block's detector, latch and two inverters set that edge.
- Fix: the capture is measured on the stages deck, whose SENSE comes from the timing block: its
  two bitcells and read buffers become two extracted columns with their registers preset
  opposite, level shifters and kit buffers, and it prints SENSE to each register's output and
  to each shifter's. The separate capture deck is gone. model_agreement 0.97% at ff_hot, 3.28
  tt, 3.04 ss_cold, 0.90 sf_cold and 1.93 fs_cold; the tdd_load fault still moves it to 22.6% at
  tt. The capture and the control path's delays now come from the read path's own blocks, so
  the row checks the model's equations for the timing line, the bitlines, VGND and the trip.
- Run: model bench at the five corners on entry 54's cells, each deck variant (development
  runs); the fault in a copy at tt.

## 56. The macro under mismatch at ss_cold
- Symptom: `make macro-mismatch` at ss_cold on 7d9ec4b: four of five fixed-seed samples ended
  the search with CAL_FLAG set and read 9 to 56 bits wrong, the fifth read one bit wrong; the
  nominal run read all right with the window 3 to 7 (docs/macro_mismatch.md). At tt all five
  samples read right (on c06b9d6's read buffer).
- Cause: not shown with inner nodes. In the failing samples the ones read right only up to trim
  code 3, where the nominal devices read them right up to 7: a stronger VGND pulls a one's
  stage 1 down while its bitline is still high, and the cells' read current and the buffers'
  stage-1 devices spread where that happens at ss_cold; the zeros' lower edge moved little (3 or
  4). Some reads left Q moving up to 1979 ns after CLK.
- Fix: open (signoff/pending, macro_mismatch). The read slice under mismatch at ss_cold, with
  each buffer's o1 and VGND saved, comes first; a window-mismatch run of the window bench
  (make window-mismatch) would show it code by code.
- Run: `python3 tools/macro_mismatch.py --bench macro -j 6 --corners ss_cold` on 7d9ec4b
  (a clean clone), and on c06b9d6 at tt.

## 57. The read port sized from its own Monte Carlo
- Symptom: the macro under mismatch failed at ss_cold (entry 56) and the read slice's swing at
  fs_cold fell below 40% in five samples of ten: the 0.6/0.35 read stack spreads 18% (sigma
  over mean) at ss_cold.
- Cause: narrow, short read devices are weak per um near threshold and spread most.
- Fix: the read port's Monte Carlo (char/readport.py, 150 samples a corner, the latch driving
  MR2) over six sizes. 2/0.8 has the least spread of the table (6.0% at fs_cold, the slowest
  corner) and, with 2/0.5's drain, the same RBL load: the cell at mean minus 4 sigma swings 64
  ports by 40% of VDD in 171 ns at fs_cold, against 232 for 2/0.5, which the design review had
  named. Its cost is RWL's load, 13 fF a cell. The replicas and off ports follow, and each trim
  leg unit is four devices of the same W/L (0.74 to 0.75 of a port at every corner), with RWLD
  on its first device only so that RWLD carries 14 leg gates.
- Run: `make readport` (Read port and read buffer under mismatch); the unit legs against a port
  in a development deck at the five corners.

## 58. The read stack's junctions were swapped
- Symptom: the first read-port tables gave an idle port 1.09 fF on RBL at ss_cold.
- Cause: MR1's drain on RBL carried the inner node's short diffusion (0.28 um2) and node a the
  full contact (0.58 um2); MR2 the same way round, in the cell, the off ports and the replicas.
- Fix: the full contacted diffusion on RBL and on VSS, the short one on a and b: 1.59 fF an idle
  port at fs_cold, and t40 171 ns for 2/0.8 where the swapped areas gave 136.
- Run: `make readport` before and after.

## 59. The read slice's swing under mismatch was spread by a row driver, not by the cells
- Symptom: with the new cell the slice's swing at fs_cold still ranged 42 to 73% of VDD over
  ten mismatch samples (sigma 8% of VDD), where the cell's read current spreads 6%; the same
  sample gave a different bitline level when the deck only saved more nodes.
- Cause: in one copy of sample 1, the read NAND2 of the row driver sat at 0.46 V with both
  inputs high: its off pfet_01v8_lvt 0.42/0.35 pull-ups, fast at fs and shifted by mismatch,
  held its output against a 0.84/0.35 series pair, so RWL rose 110 ns late and slowly, and the
  deck's result hung on the solver's path.
- Fix: the row driver's NAND2 pull-ups at L 0.5 and its series NMOS at 2/0.5 in a development
  copy: the swing ranged 69 to 84% (sigma 4.2). The row driver kept its SEL pull-up at L 0.5
  and took a series pair of 2.4/0.35 (the dummy row's NOR2 branches the same): ten samples at
  fs_cold then swung 60.2 to 72.5% of VDD, nominal 67.1%, with the extracted column. Every
  periphery gate's off pull-ups against its stack at fast PMOS is the subject of the crossings
  work.
- Run: `signoff sim ... swing --corner fs_cold` (ten samples) on development copies; sample 1's
  deck rerun by hand with the row driver's inner nodes saved; the kept sizes with
  `signoff sim signoff/sram.toml swing --corner fs_cold --samples 10`.

## 60. Write at ss_cold with the 0.5/0.5 pull-downs
- Symptom: with the real row driver, write driver and the drawn column's wire, the write bench
  gave 180 ns at ss_cold (limit 200; tt 16.7, ff_hot 4.1, sf_cold 43.8, fs_cold 62.2): the 0-over-1
  write, whose falling node q carries MR2's 2/0.8 gate, took longest.
- Cause: after the low-side access device has brought q down to about its threshold, the
  nfet_01v8 0.5/0.5 pull-down finishes it near threshold at ss_cold (29 nA/um at L 0.5), into q's
  own gate load, which the larger read stack tripled.
- Fix: pull-downs 1/0.5: 116 ns at ss_cold, 46 at sf_cold, 50.5 at fs_cold, 13.6 at tt, 3.8 at
  ff_hot. The hold margin at mean minus three sigma falls from 228 to 187 mV (limit 60), since
  the wider pull-down lowers the trip of the inverter it belongs to. The drawn cell grew from
  3.575 to 3.715 um along the bitline.
- Run: `signoff sim signoff/sram.toml write --corner C` at the five corners (development runs);
  `signoff sim ... snm --samples` for the hold margin.

## 61. The drawn cell's MP10 well after the pull-downs widened
- Symptom: with 1/0.5 pull-downs the redrawn column failed DRC: MP10's n-well, cut to make room
  for the wider pull-down's diffusion, fell under the kit's minimum well width, and the p and n
  implants met at MP10's source.
- Cause: layout/column.py drew MP10's well as a strip sized for the 0.5 um pull-down.
- Fix: MP10 gets its own well rectangle at least 0.84 um wide, and the implants are split at
  the diffusion edge; DRC, LVS and extraction clean (signoff/column.toml), and trial cells with
  3/0.5 and 1.2/0.5 pull-downs drawn clean too, so the generator holds for a wider choice.
- Run: `signoff run signoff/column.toml --only drc,lvs,pex` (development runs).

## 62. Write wordline's standby rule (design review W4)
- Symptom: reading the new row driver against the plan's standby rule, its WWLB pull-down (one
  nfet_01v8 0.84/0.35) and the pull-up of the inverter before it (one pfet_01v8 0.42/0.35) each
  held VDDD across a single device when parked; so did the dummy row's far-end inverter.
- Cause: the first cut of the write wordline copied an inverter pair without the rule.
- Fix: each is now a stack of two at twice the width, so the drive is the same. The measured
  leak was small before (2.7 pA for the pull-down at ff_hot, operating point; 11 nA for 16 row
  drivers from VDDD, almost all the shifters' armed mirrors), so the figures barely move; the
  shifter's hvt keeper, as in lvlup, stays a single device with VDDD across it (5.5 pA).
- Run: an operating point of one parked row driver at ff_hot with every device's current shown;
  benches/unit_wldrv.sp and the write bench at the five corners after the change.

## 63. A read right after a write read a row's ones as zeros at ss_cold
- Symptom: the macro at ss_cold (nominal devices, trim code 6 from the search) read word 0 as
  0x0000 both times it was read, 16 bits wrong; every read of word 0 followed a write, every
  other read a read. The timing bench at ss_cold with trim code 6 read row 0 wrong after the
  write of row 5 (timing_errors 8).
- Cause: after a write the input latches pass the next address only when RWLD has fallen, 2.7 us
  into the 4 us cycle at ss_cold, so the decoder has about 300 ns before the read's CLK. Its
  inverters pulled up through pfet_01v8_lvt 0.42/1 and 0.84/1 (97 nA/um at ss_cold), and the row
  driver's wider NAND2 stack (2.4 and 2/0.35, entry 59) had doubled SEL's gate load: SEL0 reached
  half of VDD 300 ns after CLK, RWL0 rose 100 ns after the other rows' and its bitlines were
  still at 0.25 V at SENSE.
- Fix: every inverter of the decoder pulls up through pfet_01v8_lvt 0.42/0.5 (418 nA/um at
  ss_cold, half the gate): SEL0 now reaches half of VDD 98 ns before CLK, RWL0 rises with the
  other rows (201 ns after CLK) and the timing bench reads back without error at trim code 6.
  The off inverters add about 0.19 uA of standby at ff_hot by their device figure.
- Run: `signoff sim signoff/sram.toml macro --corner ss_cold` (make macro-mismatch's nominal
  run, commit 7ed325c); the timing bench at ss_cold with trim code 6 and the decoder's nodes
  saved, in a development copy, before and after.


## 64. The macro under mismatch at ss_cold, with the new cell
- Symptom: make macro-mismatch on commit 7ed325c: at ss_cold sample 2 set CAL_FLAG and read 85
  bits wrong (ones failing from trim code 1 up, zeros below 7), sample 3 set it (window 5 above
  3) with 1 bit wrong, sample 5 read 6 bits wrong at code 6; samples 1 and 4 read right. At
  fs_cold all five read right with the flag clear.
- Cause: not shown. The nominal run had the late-SEL failure of entry 63, and the search checks
  row 15 right after writing it, so the samples' failures may be the same case; the nominal
  window at ss_cold is also narrow (codes 5 to 7, the zeros failing below 5).
- Fix: none yet beyond entry 63's decoder; the ss_cold samples are to be run again on it.
- Run again on 67b691d (entry 63's decoder and entry 65's trim replica): the nominal and
  samples 1, 4 and 5 read right (sample 5 had read 6 bits wrong); samples 2 and 3 fail as
  before, so neither change is their cause. Their cause is still not shown; the search's window
  at ss_cold (5 to 7, where the window bench passes 2 to 7) and the register's race of entry 67
  are the suspects.
- Run: `make macro-mismatch` (docs/macro_mismatch.md); its ss_cold runs again on 67b691d.

## 65. The all-ones word reads as zeros at sf_cold
- Symptom: the macro at sf_cold (nominal devices, present cell, commit d15ec6d) read word 5 as
  0x0000 after writing 0xFFFF, 16 bits wrong; every other read was right, with trim code 3 from
  a window of 1 to 6. The read slice at sf_cold swings 99.5% of VDD, and the write bench writes
  at sf_cold in 44.8 ns, so neither bench shows it.
- Cause, from the run's waveforms: the cells hold the ones (all 16 bitlines fall during the
  read), but at SENSE, 480 ns after CLK, they are still at about 0.26 V, against 0.15 V for a
  one in the 0x5555 read, while VGND has fallen faster than in any other read (0.27 V 400 ns
  after CLK against 0.40 V for 0x0000 and 0x5555). With VGND near ground, the one's stage 1
  (gate RBL, source VGND) sees 0.26 V of drive, on which a fast nfet_01v8_lvt at sf conducts,
  so the one reads as a zero (inferred from these levels; stage 1's own node was not saved). VGND
  depends on the word: the search checks its code with 0xAAAA and 0x5555, whose zeros load
  VGND, so the code it picks is too strong for a word without zeros. The row's all-ones RWL
  load (the heaviest) also slows the bitlines there. Not yet shown by a bench of its own.
- The clean-clone run of d89674f gives the same 16 bits at sf_cold, and its window bench finds
  one good code there (code 1; 6 codes at tt, ss_cold and fs_cold, 4 at ff_hot): the ones fail
  from code 2 up at sf_cold, the same case seen from the trim side.
- Cause, from a window bench at sf_cold with the nodes saved (codes 1 to 3): the ones' reads are
  not slow in themselves; VGND starts falling 50 ns before a one's bitline. The trim replica
  hung on RWLD, which the dummy row's NOR4 raises from the enables ahead of a row's RWL (at 0.3
  to 0.45 V RWLD led RWL by about 50 ns), and with both falling at about 5 mV/ns VGND was at
  0.04 V while the one's bitline was still at 0.39 V: stage 1 saw 0.35 V of drive and o1 fell
  to 0.41 V at code 2 and 0.11 V at code 3, where stage 2 flipped. The data dependence of the
  first reading (no zeros to load VGND) only adds to it.
- Fix: the trim replica hangs on the dummy row's own read wordline (DRWL, a new port of
  dummyrow), which the row driver raises as a row's; 7 of the dummy row's 16 cells stay on it,
  so with the replica's 18 read gates it carries a row's 32 (unit bench: DRWL within 4 to 7 ns
  of a row's RWL at half of VDD at fs_cold and sf_cold). The timing replicas stay on RWLD, so
  SENSE does not move (swing 66.5% at fs_cold, 67.1 before). The model's VGND falls for t_cell,
  as the cells', in place of t_eval.
- Result (development runs of signoff sim on the change): windows 5 codes at tt, 6 at ss_cold, 5
  at ff_hot, fs_cold and sf_cold (codes 3 to 7 at sf_cold; the ones now fail at no code); macro
  at sf_cold 0 errors, code 4 from a search window of 1 to 7, flag clear; at fs_cold 0 errors,
  code 5; timing overlap 0 and ck_return 2.21 at ss_cold, 4.13 at fs_cold; write 46.9 ns at
  fs_cold; model window 7 codes and agreement 5.1% at tt, 1.7% at sf_cold.
- Run: `signoff sim signoff/sram.toml macro --corner sf_cold` (development run on d15ec6d);
  `bash .ci/run` on a clean clone of d89674f; the window, macro, swing, timing, write and model
  benches named above on the change (development runs), and benches/unit_dummyrow.sp.

## 66. The short_read_stack case no longer draws
- Symptom: in the clean-clone run of d89674f the planted read stack at L 0.15 was not caught:
  layout/column.py refused to draw the cell ("bitcell: MP10 sits too high for the n-tap"), and a
  build that fails is no catch.
- Cause: the redrawn cell places MP10 from the read column's height; with three read lengths of
  0.15 um the read column is shorter than the latch and MP10's computed place overruns the n-tap.
- Cause, found by printing the plan: MP10's place is computed to meet the n-tap's clearance
  exactly (3.175 um against 3.1749999999999994 in floating point), and the check had no
  tolerance, unlike the generator's other checks.
- Fix: the check allows 1e-9 um. With the patch applied to a copy, layout/column.py draws the
  cell at 7.260 x 3.575 um and the swing bench at ss_cold gives 11.5% of VDD against the 40%
  limit, so bitline_swing fails as the case expects.
- Run: `bash .ci/run` on a clean clone of d89674f (sram faults, 87 minutes in all); the
  patched copy's `python3 layout/column.py` and `signoff sim signoff/sram.toml swing --corner
  ss_cold --samples 0` (development runs).

## 67. At sf_cold a zero read after a ones read fails at code 2, where codes 1 and 3 pass
- Symptom: the window bench at sf_cold reads the zeros that follow the 0xFFFF read as ones at
  code 0 and at code 2 (16 bits each), while codes 1 and 3 to 7 read right; the clean-clone run
  of d89674f shows the same, and a window bench that starts at code 1 read code 2 right. The
  window (codes 3 to 7) and the macro meet their rows; the case is in no row.
- Cause, from the window bench at sf_cold with the read buffer's nodes saved (development run on
  67b691d, column 0): the register clock's rising stages pull up from RVDD through
  pfet_01v8_lvt 0.42/0.5, slow at the slow-PMOS corner, so ck rises 150 to 200 ns after ckb
  falls. In that time both are low: the master's input n half (MA3, gate ckb) and its
  feedback's n half (MF3, gate ck) are off and its feedback's p half (MF1, gate ckb) is on.
  m1 had fallen to 0 V for the zero 200 ns before, but m2 rises through pfet_01v8_lvt 0.42/1
  (15 nA at sf_cold) and was still at 0.2 V, so MF2 was on and pulled m1 back to 0.16 V; the
  master then settled with m1 at 0.2 V and m2 at 0.28 V and the slave kept Q at 1. At code 1
  m2 had reached 0.26 V when ckb fell and the master held. A race in the register, not in the
  read path.
- Attempt: the pull-ups of c2, c4 and ck at 0.42/0.35 (3.6 times the current at sf_cold, less
  gate area). The window bench at sf_cold then failed the zeros at every code (window 0): ck
  came soon after SENSE, before a zero's o2 had flipped. The clock's delay is what gives the
  zeros their time, as the review's C9 and entries 46, 51 and 52 found. Not kept.
- Next: leave the clock and close the race in the master: m2 faster (its pull-up), or the
  feedback's p half switched from ck so it cannot close before the n half does.
- Run: `signoff sim signoff/sram.toml window --corner sf_cold` with the nodes saved, on
  67b691d and with the faster pull-ups (development runs).

## 68. CI time, attempt 3: where a whole-core run's time points go
- Symptom: CI took 89 minutes on the clean-clone run of d36cf52 (entry 45), against 45.
- Analysis: the macro run at tt of that CI run wrote 12,031 time points over its 172 us (43
  cycles, 280 a cycle). 2,936 steps at the 50 ns limit cover 147 us of it; 7,937 steps under
  5 ns cover under 10 us, all within 200 ns after a CLK rise (75 a cycle) or fall (78 a cycle)
  and at the request slot, where the controller's outputs and the kit buffers on VDDD switch;
  933 steps are under 0.1 ns. So the idle step limit costs about 68 points a cycle, a quarter,
  and the edges three quarters: a coarser idle step would save at most a quarter and breaks
  the driver's 100 ns tick (benches/drv/drv_cosim.sv), so it was not tried. In CPU minutes the
  five macro runs (193), the five window runs (70), the two wake runs (66), lowv (35) and
  timing (42) give about 465 over six lanes, 77 minutes at best; 45 minutes needs about 250.
- Fix: open (signoff/pending ci_time). The runs cannot be cut without fewer whole-core cycles:
  the wake sequence inside the macro run adds about 23 cycles to two macro runs (about 57
  minutes each, longer than the whole limit), so it only helps with the macro run itself
  shortened.
- Run: the time points of build/signoff/sram/spec/macro/tt/macro_waves.txt of that CI run
  (numpy over its time column), and the run folders' file times for the CPU minutes.
