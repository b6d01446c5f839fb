# suilowram: datasheet

A 256-bit near-threshold retention SRAM macro on SKY130 (sky130A): 15 words of 16 bits for the
user and one calibration word, a 10T core on VDD from 0.55 to 0.65 V over 0 to 70 C, and a
controller and user port on VDDD from 1.6 to 1.95 V. It keeps its data in standby with the read
path parked, and it calibrates its own read reference after reset and after every wake.

Every figure below comes from ngspice at schematic level, except the one drawn column, whose
extraction stands in every bench that holds a column (see Electrical characteristics). No part
of the macro other than the column has been drawn, and the routed controller has not been
simulated with the core.

## Block diagram

```
                 VDDD                           :                  VDD
                                                :
  CLK ------->+---------------------+           :    +--------------+    +------------------+
  RST_N ----->| sram_ctrl           | A, WE, RE, D, TRIM | inlatch x25  |--->| rowdec           |
  SLEEP ----->|  port guard         |------------------->| open while   |    | wldrv x16        |
  A[3:0] ---->|  trim search        | CLK, SLEEP  :      | PRE_N is low |    | dummyrow (RWLD)  |
  WE, RE ---->|  standby            |------+      :      +--------------+    +--------+---------+
  D[15:0] --->|                     |      |      :      +--------------+             | RWL, WWL
              |                     |      +------------>| timing, rvdd |             v
  ERR <-------|                     |             :      +--------------+    +------------------+
  CAL_DONE <--|                     |             :      | replicas:    |    | column x16       |
  CAL_FLAG <--|                     |             :      |  trim (VGND) |--->|  16 10T cells    |
  CAL_LO/HI <-|                     |<--+ q_core  :      |  timing x4   |    |  precharge, park |
              +---------------------+   |         :      |  (SENSE)     |    |  read buffer     |
                                        |         :      +--------------+    | + wdrv, each     |
  Q[15:0] <-----------------------------+---------:------ lvlup x16 <--------+------------------+
```

The controller registers every request at CLK fall and hands it to the core, which runs it in
the CLK high phase that follows. The core's read buffers take their ground from VGND, the
bitline of a trim replica whose strength the 3-bit trim code sets, fired by the dummy row's own
read wordline so that VGND starts falling with the cells' bitlines; four fixed-code timing
replicas time SENSE. Q leaves the core through 16 level shifters and is not registered again
by the controller.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| CLK | in | VDDD | Clock. Requests are taken at its fall; the core precharges while it is low and runs the access while it is high. The benches use a 4 us period with a 50% duty cycle. Its high phase must outlast the read access at every corner, because the controller takes the read word at the fall. |
| RST_N | in | VDDD | Asynchronous reset, active low. Its release starts the calibration. |
| SLEEP | in | VDDD | Standby request, taken at a CLK fall that launches no access; its release wakes the core and starts a new calibration. |
| A[3:0] | in | VDDD | Word address, 0 to 14. Address 15 is the calibration word and is refused. |
| WE | in | VDDD | Write request. |
| RE | in | VDDD | Read request. WE and RE together are refused. |
| D[15:0] | in | VDDD | Write data. |
| Q[15:0] | out | VDDD | Read data, straight from the core's level shifters; it holds the last word read until the next read. |
| ERR | out | VDDD | High for one cycle after a refused request: during calibration or standby, at address 15, or with WE and RE together. |
| CAL_DONE | out | VDDD | High once the calibration has ended. It is low in reset and during each calibration; it stays high in standby and falls at the wake. |
| CAL_FLAG | out | VDDD | High if the calibration found no clean window of trim codes or its check read failed. |
| CAL_LO[2:0], CAL_HI[2:0] | out | VDDD | The lowest and highest trim codes of the window found (7 in CAL_LO when zeros failed at every code). |
| VDD | supply | | Core supply, 0.55 to 0.65 V. |
| VDDD | supply | | Controller, user port and level-shifter supply, 1.6 to 1.95 V. |
| VSS | supply | | Ground of both domains. |

Between the controller and the core (cells/core.spice) run CLK, SLEEP, A0 to A3, WE, RE, D0 to
D15 and TRIM0 to TRIM2 at VDDD level, meeting gates only, and Q0 to Q15 back at VDDD level.

## Operating conditions

The specification's ranges, as signoff/sram.limits.toml holds them:

| Quantity | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| VDD, core | 0.55 | 0.60 | 0.65 | V |
| VDDD, controller and user port | 1.6 | 1.8 | 1.95 | V |
| Temperature | 0 | 27 | 70 | C |

The macro does not read or write at fs, 0.55 V, 70 C (signoff/pending, crossing_fs_hot).

The sign-off judges every row at five corners within these ranges. cwire scales the
schematics' estimated wire capacitances; the extracted column carries its own.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors | cwire | VDDD (V) |
|---|---|---|---|---|---|---|
| tt | tt | 0.60 | 27 | typical | 1.0 | 1.8 |
| ss_cold | ss | 0.55 | 0 | high | 1.11 | 1.6 |
| ff_hot | ff | 0.65 | 70 | low | 0.89 | 1.95 |
| sf_cold | sf (fast NMOS, slow PMOS) | 0.55 | 0 | typical | 1.0 | 1.6 |
| fs_cold | fs (slow NMOS, fast PMOS) | 0.55 | 0 | typical | 1.0 | 1.95 |

## Operation

All registers of the controller change at CLK fall. A request (WE or RE with A, and D for a
write) must stand at the fall; the benches set it a quarter period after CLK rise. The controller
passes it to the core at that fall, the core's input latches follow while CLK is low and the
bitlines precharge, and the core runs the access from the next CLK rise. Setup and hold times
at the user port have not been characterised.

**Reset and calibration.** While RST_N is low the controller is reset, CAL_DONE is low and the
trim code is 4. From the first CLK fall after its release the controller searches the trim code
on the calibration word (row 15): it writes 0xAAAA and finds the highest code that still reads
the ones and the lowest that reads the zeros, by two successive approximations of reads at codes
set bit by bit; it writes 0x5555 and searches again; it reads 0x5555 at the middle of the
window that both patterns share, then writes 0xAAAA and reads it back at that code. CAL_DONE
rises at the sixteenth fall, with CAL_FLAG set if the window was empty or a check read failed.
Requests before CAL_DONE are refused with ERR.

**Write.** WE high, RE low and A from 0 to 14 at a CLK fall: the word D is written in the next
high phase. The write wordline rises after the precharge is off and the data settle in the
cells within 200 ns of it (write_time below).

**Read.** RE high, WE low and A from 0 to 14 at a CLK fall: from the next CLK rise the read
wordline discharges the read bitlines of the ones, the timing replicas fire SENSE, and each
read buffer compares its bitline against VGND and captures. Q shows the word after the read
access time (read_access below) and holds it until the next read.

**Sleep.** SLEEP high at a CLK fall that launches no access, after CAL_DONE: the core parks its
read ports, bitlines and their supply RVDD at ground, and the cells hold their data on VDD.
Requests in standby are refused with ERR; CLK may run. SLEEP low at a fall wakes the core and
drops CAL_DONE; the core precharges during the next cycle and the calibration runs again from
the fall after it, after which the words written before the standby read back unchanged
(wake below).

**Refused requests.** Address 15, WE and RE together, and any request during calibration or
standby are refused: the core does nothing, and ERR is high from the fall that refused the
request to the next fall.

## Electrical characteristics

The table is written by tools/datasheet.py from the sign-off run named in it; it will be
regenerated from each clean-clone sign-off run, after which each configuration's figures stand
in build/signoff/NAME/spec/values.csv:

    python3 tools/datasheet.py --run "clean-clone run of COMMIT" \
        --not-measured sram:ROW ...   # each row that the run did not measure

In signoff/sram.toml, "schematic" means that the row's bench holds at least one block simulated
from its schematic; every bench that holds a column simulates its extraction. The rows of
signoff/column.toml are on the extracted column alone. Every row was measured in this run. The
macro bench splits the read energy at tt into 2.45 pJ from VDD and 0.58 pJ from the level
shifters' VDDD (the same run); no figure splits it further by block.

<!-- electrical table: written by tools/datasheet.py; edit that script, not this part -->

Figures of the clean-clone run of 30a5874, read from each configuration's spec/values.csv by tools/datasheet.py. Least and greatest are over the row's corners and samples; the typical value is the tt corner's, and a mean-minus-three-sigma row shows its mean. A row is met when every value of the run is within its limit.

**sram (signoff/sram.toml)**

| Row | Limit | Least | Typical (tt) | Greatest | Unit | Worst at | Result | Simulated from |
|---|---|---|---|---|---|---|---|---|
| Calibration, then a checkerboard and its inverse on four words, read back without error (typical) (`function_tt`) | at most 0 | 0 | 0 | 0 | bits | tt | met | schematic |
| Read access, clock rise to the slowest data bit, with the extracted column (`read_access`) | at most 1000 | 890.31 | — | 890.31 | ns | ss_cold | met | schematic |
| Read bitline high minus low at the sense instant, worst data on the other 63 cells (`bitline_swing`) | at least 40 | 63.987 | 69.531 | 100.62 | % of VDD | ff_hot | met | schematic |
| Hold static noise margin, mean minus three sigma under mismatch, at 0.55 V, tt, 70 C (`hold_snm`) | at least 60 | 186.84 | 208.62 (mean) | 230.4 | mV | tt temp=70 vdd=0.55, 3sigma of 50 samples | met | schematic |
| Write without wordline boost, wordline rise to the slowest cell settled (`write_time`) | at most 200 | 3.367 | 13.249 | 114.63 | ns | ss_cold | met | schematic |
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked (`standby`) | at most 1 | 0.25523 | — | 0.25523 | uA | ff_hot | met | schematic |
| Calibration settles within 16 cycles (`cal_cycles`) | at most 16 | 15 | 15 | 15 | cycles | tt | met | schematic |
| Calibration flag clear at the end of the search (`cal_flag`) | at most 0 | 0 | 0 | 0 |  | tt | met | schematic |
| After calibration, a checkerboard and its inverse on four words read back without error (`function`) | at most 0 | 0 | 0 | 0 | bits | tt | met | schematic |
| Read energy per 16-bit word at 0.6 V, tt, 27 C: VDD, and the level shifters' share of VDDD (`read_energy`) | at most 2 | 3.0345 | 3.0345 | 3.0345 | pJ | tt | missed | schematic |
| Real-number model against the transistors on read access (`model_agreement`) | at most 15 | 1.1027 | 5.0616 | 5.0616 | % | tt | met | schematic |
| Self-checking bench of the calibration logic around the model (`logic_bench`) | at most 0 | 0 | 0 | 0 |  | tt | met | configured netlists |
| Reset test in Icarus: outputs that are unknown after reset (`logic_reset`) | at most 0 | 0 | 0 | 0 |  | tt | met | configured netlists |
| The logic through the kit's stock OpenROAD flow: routing violations (`logic_routed`) | at most 0 | 0 | 0 | 0 |  | tt | met | configured netlists |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate (`logic_setup`) | at least 0 | 991.7 | 991.7 | 991.7 | ns | tt | met | configured netlists |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate (`logic_hold`) | at least 0 | 0.253 | 0.253 | 0.253 | ns | tt | met | configured netlists |
| A correct read at 0.45 V, typical (`low_voltage_read`) | at most 0 | 0 | 0 | 0 | bits | tt vdd=0.45 | met (stretch) | schematic |
| Read access at 0.45 V, typical (`low_voltage_access`) | at most 5000 | 1260.7 | 1260.7 | 1260.7 | ns | tt vdd=0.45 | met (stretch) | schematic |
| Both read-bitline levels at SENSE move at most 1% of VDD between all-0 and all-1 neighbours (design review R10) (`level_shift`) | at most 1 | 5.4545e-05 | 0.00011667 | 0.00015273 | % of VDD | ss_cold | met | schematic |
| Adjacent trim codes among 1 to 7 that read 0x0000 and 0xFFFF on every bit, all 16 read buffers carrying the word (R2) (`trim_window`) | at least 3 | 5 | 5 | 6 | codes | tt | met | schematic |
| No error after a write with SLEEP asked, standby, wake, a new search and the words read back (R5) (`wake`) | at most 0 | 0 | — | 0 | errors | ss_cold | met | schematic |
| The read buffers' register clock back below 10% of VDD before the next precharge ends: the precharge phase over the time from its start to the clock low, the least over the bench's reads (`ck_return`) | at least 2 | 2.2051 | 20.748 | 73.63 |  | ss_cold | met | schematic |
| Time the precharge is on while a wordline or RWLD is above 10% of VDD (R1, R15) (`timing_overlap`) | at most 0 | 0 | 0 | 0 | ns | tt | met | schematic |
| Read bitline swing at SENSE on the read slice under mismatch, every sample of ten (fixed seeds) (`swing_mismatch`) | at least 40 | 54.558 | — | 71.292 | % of VDD | fs_cold sample 6 | met | schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) (`standby_total`) | at most 1 | 0.27272 | — | 0.27272 | uA | ff_hot | met | schematic |
| The real-number model's trim window: adjacent codes among 1 to 7 that read 15 fixed-seed random words and their complements without error (`model_window`) | at least 3 | 7 | 7 | 7 | codes | tt | met | schematic |
| The model with 128 cells on a bitline, its timing line grown with it: bitline swing at SENSE (`model_swing128`) | at least 40 | 55.547 | 56.313 | 99.048 | % of VDD | ff_hot | met (stretch) | schematic |
| The model with 128 cells on a bitline, its timing line grown with it: read access (`model_access128`) | at most 1000 | 1069.6 | — | 1069.6 | ns | ss_cold | missed (stretch) | schematic |
| The lowest of the 16 read bitlines and VGND at the CLK rise after the 0xFFFF read (design review R9) (`precharge_restore`) | at least 90 | 99.56 | 99.99 | 100 | % of VDD | ff_hot | met | schematic |
| The plan's budget: CLK rise to WLENR at 50% of VDD, the marked read of the macro (`stage_clk_wlen`) | at most 80 | 9.68 | 23.88 | 166.59 | ns | sf_cold | missed (stretch) | schematic |
| The plan's budget: WLENR to SENSE, the far-end wordline and the bitline, the marked read of the macro (`stage_wlen_sense`) | at most 550 | 20.83 | 56.11 | 302.24 | ns | ss_cold | met (stretch) | schematic |
| The plan's budget: SENSE to the slowest user Q bit, capture and level shifter, the marked read of the macro (`stage_sense_q`) | at most 150 | 19.13 | 57.12 | 637.35 | ns | sf_cold | missed (stretch) | schematic |

**column (signoff/column.toml)**

| Row | Limit | Least | Typical (tt) | Greatest | Unit | Worst at | Result | Simulated from |
|---|---|---|---|---|---|---|---|---|
| The drawn column alone: its far cell takes the extracted bitline and 48 off ports to half of VDD within the plan's 350 ns sense budget (`column_read`) | at most 350 | 11.783 | 30.843 | 174.45 | ns | fs_cold | met | extracted layout |
| The drawn column's bitline precharged at the read's start (`column_precharged`) | at least 98 | 99.912 | 100.36 | 100.36 | % of VDD | fs_cold | met | extracted layout |

<!-- end of the electrical table -->

Read access is judged at ss_cold, where the specification sets it; it is longest at sf_cold,
1029.3 ns in the same run. That figure is the macro bench's access_ns in its sf_cold run, which
the read_access row does not judge; it is above the 1000 ns that the specification sets at
ss_cold, so a clock whose high phase is set from that limit loses reads at sf_cold (CLK, in
Pins).

One row misses in that run, listed with its reason in signoff/pending: read energy, 3.03 pJ at
tt against 2 pJ (2.45 pJ from VDD, 0.58 pJ in the level shifters). The planted fault no_mp10 is
not caught (signoff/pending). The stretch rows gate nothing: of the plan's stage budgets, CLK to
WLEN (80 ns) and SENSE to Q (150 ns) miss at ss_cold, sf_cold and fs_cold (166.6 and 637.4 ns at
sf_cold), and WLEN to SENSE (550 ns) is met at every corner; at ss_cold the marked read takes
143.2, 302.2 and 439.9 ns. The model with 128 cells on a bitline reads in 1069.6 ns at ss_cold
against 1000 ns.

## Mismatch and crossings

The bitline swing and the hold margin under mismatch below are the present cell's, from the
clean-clone run of 30a5874, and the macro under mismatch ran on the present latch; the block
benches' crossings, but for standby, are of the former cell (cells of 8703f45) and were not run
again on the present one.

**Bitline swing under mismatch** (row swing_mismatch). Ten fixed-seed mismatch samples of the
read slice at fs_cold gave 54.6 to 71.3% of VDD in the clean-clone run of 30a5874, each above
the limit of 40%; the nominal swing there is 66.5%, and the least nominal swing of the five
corners is 64.0% at ff_hot (row bitline_swing, the same run). The read stack of nfet_01v8_lvt
2/0.8 was sized for this row from its own Monte Carlo (docs/read-port.md).

**Hold margin under mismatch** (row hold_snm). Fifty fixed-seed samples of one cell at 0.55 V,
tt, 70 C in the same run: mean 208.6 mV, standard deviation 7.3 mV, mean minus three sigma
186.8 mV against the limit of 60 mV; the smallest sample is 190.1 mV.

**The macro under mismatch** (docs/macro_mismatch.md, make macro-mismatch; signoff/pending,
macro_mismatch). Five fixed-seed samples and the nominal devices, the whole macro with its
controller. At ss_cold (commit 67b691d) the nominal devices and samples 1, 4 and 5 read every
bit right with CAL_FLAG clear (code 6); sample 3 set the flag and read one bit wrong, and
sample 2 set the flag and read 85 bits wrong. The samples' access was 1022 to 1092 ns where
measured (1642 ns for sample 3's zero), above the 1000 ns limit, against 890 ns nominal. At
fs_cold (commit 7ed325c, before the row decoder of docs/failures.md entry 63 and the trim
replica's move of entry 65) all five samples and the nominal read every bit right. The macro
does not yet meet its function under mismatch at ss_cold. The trim window under mismatch (make
window-mismatch) has not been run.

**Crossings** (docs/crossings.md; signoff/pending, crossing_fs_hot). On the present cell only
standby was run at the six crossings outside the five corners (tools/crossings.py --benches
standby, commit d15ec6d): from VDD and with the level shifters' VDDD, 0.911 and 0.919 uA at fs,
0.55 V, 70 C, 0.236 and 0.254 uA at ff, 0.55 V, 70 C with high passives, 0.255 and 0.272 uA at
ff_hot with high passives, and at most 0.03 uA at the other three. On the present cell the core
still neither reads nor writes at fs, 0.55 V, 70 C (no run of it is recorded in docs/crossings.md
yet). That crossing is inside the specification's ranges, so the bitline
swing, write and function rows fail there. The case stands in signoff/pending
(crossing_fs_hot).

This paragraph is of the former cell. Each block's shortest bench was run once, with nominal
devices, at the six crossings: ff at 0.55 V and 70 C with high passives, ss at
0.65 V and 0 C with low passives, sf and fs at 0.55 V and 70 C, and ss_cold and ff_hot with the
opposite passives (make crossings, cells of commit 8703f45, which equal those of ce2d03c). The
hold row is judged at tt alone, so the hold bench has no row at the crossings. Every other row
met except at fs, 0.55 V, 70 C: there the read slice never fired SENSE, so no read ended by
itself and the timing bench measured nothing, and standby reached 2.02 uA, most of it in the
former cells' pfet_01v8_lvt pull-ups by their device figures. The timing block's
precharge-request NAND3 loses to the off-leakage of its pfet_01v8_lvt pull-ups there, so PRE_N
never falls (docs/failures.md entry 44); the timing block's devices are unchanged since.
Elsewhere the smallest swing was 52.2% of VDD (ff, 0.55 V, 70 C, high passives) and the slowest
write 97.7 ns (ss_cold with low passives).

## Plots

The plots and the SENSE table of this section, and every figure in it, are of the former cell (a
latch pulled up through pfet_01v8_lvt, read stack 0.6/0.35), from development runs of
`signoff sim` on the cells of commit afddefb, whose circuits equal those of ce2d03c (only comments
differ), on 2026-12-23; they do not describe the present macro and were not drawn again on it.
They are schematic-level, with the drawn column of that cell extracted in the read slice, and
come before the read buffer's changes of docs/failures.md entries 53 and 54 (its register
clock's pull-ups and its outputs). tools/datasheet_plots.py draws them (`make datasheet-plots`,
not part of CI), with KLayout, since matplotlib is not installed on this machine.

**SENSE time against VDD.** `signoff sim signoff/sram.toml swing --corner C --at
vdd=0.55,0.6,0.65 --samples 0` at each corner, which keeps its own temperature, VDDD and
passives. SENSE is the read slice's self-timed sense instant after CLK rise; the macro's read
access adds the read buffers' register clock, Q and the level shifter to it (1124.9 ns in the
clean-clone run of 55b74b0 against 617 ns of SENSE at ss_cold). SENSE comes latest at fs_cold,
159 ns after ss_cold at 0.55 V, and the specification judges read access at ss_cold alone.

![SENSE time against VDD](plot_sense_vdd.png)

| Corner | SENSE at 0.55 V (ns) | at 0.60 V | at 0.65 V | Swing at 0.55 V (% of VDD) | at 0.60 V | at 0.65 V |
|---|---|---|---|---|---|---|
| tt | 148.9 | 83.1 | 49.9 | 50.9 | 62.9 | 69.5 |
| ss_cold | 617.3 | 256.7 | 109.7 | 60.4 | 67.2 | 60.0 |
| ff_hot | 49.2 | 31.8 | 24.5 | 43.1 | 50.1 | 61.1 |
| sf_cold | 349.4 | 171.5 | 92.8 | 98.7 | 98.8 | 98.8 |
| fs_cold | 776.3 | 242.8 | 104.2 | 47.8 | 50.7 | 56.0 |

Every one of these 15 runs read both copies of the slice right. The smallest swing, 43.1% of
VDD, is at ff and 70 C with VDD at 0.55 V, a crossing that the sign-off does not run.

**Bitline levels against the trim code.** A copy of the read slice with the trim code as a
parameter, codes 1 to 7 at tt (0.6 V, 27 C), which also prints VGND at SENSE. VGND, the source
of each read buffer's first stage, falls from 279 mV at code 1 to 165, 43, 8.4, 7.4, 0.1 and
0 mV at code 7. At codes 1 and 2 the zero reads as a one (crosses in the plot); on the whole core
the window bench found four adjacent good codes at tt on those cells (five in the clean-clone
run of 55b74b0, trim_window). The high bitline stays between 595 and 606 mV; the low bitline
moves between 197 and 250 mV with the SENSE instant (78 to 86 ns after CLK rise) rather than
with the code. The read buffer's trip itself was not measured: it would need a sweep of RBL
against each VGND level.

![Bitline levels and VGND against trim code](plot_trim_levels.png)

**Hold butterfly.** A copy of the hold bench (benches/snm.sp) that writes both curves, at
0.55 V, tt, 70 C: nominal, and ten fixed-seed mismatch samples in grey. The nominal margin is
144.5 mV in both lobes (the largest squares drawn); the ten samples give 113.3 to 158.4 mV.

![Hold butterfly](plot_butterfly.png)

**Standby against temperature.** `signoff sim signoff/sram.toml standby --corner ff_hot --at
temp=0,27,70`, at ff and 0.65 V, the specification's standby conditions but for temperature.
From VDD the macro draws 0.020 uA at 0 C, 0.068 uA at 27 C and 0.602 uA at 70 C; with the level
shifters' VDDD current, 0.023, 0.071 and 0.607 uA. The 70 C figures equalled the standby rows of
ce2d03c's sign-off run (0.570 and 0.575 uA in the clean-clone run of 55b74b0, after the read
buffer's changes). The current grows about thirtyfold from 0 to 70 C; at 70 C the former cells'
pfet_01v8_lvt pull-ups account for about 0.45 uA by their device figure, and at fs, 0.55 V,
70 C the total reached 2.02 uA on that cell (Crossings, above).

![Standby current against temperature](plot_standby_temp.png)

**Read energy by block.** No figure splits the read energy by block: the macro bench gives
only its VDD part and the level shifters' VDDD part (given above the electrical table), so no
plot is drawn.

## Layout

![The drawn column](../docs/layout_column.png)

The drawn column (layout/column.py, rendered by layout/plot.py): 16 bitcells of 7.26 by
3.715 um (read stack nfet_01v8_lvt 2/0.8, latch of nfet_01v8 and pfet_01v8) with two dummy
cells, the precharge and park row and the read buffer below them, 7.26 by 103.9 um
(docs/layout.md). It is clean in DRC (KLayout and Magic) and LVS in the sign-off run of
signoff/column.toml.
