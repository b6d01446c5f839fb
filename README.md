# suilowram

A near-threshold 10T retention SRAM macro on SKY130 (sky130A) for a wake-up radio: 15 words of
16 bits plus one calibration row, a core on VDD from 0.55 to 0.65 V over 0 to 70 C, and its
controller and user port on VDDD (1.6 to 1.95 V). The read buffers take their ground from a
replica bitline (a virtual ground, VGND) whose strength a 3-bit trim sets; a start-up search in
SystemVerilog finds the trim after reset and after every wake. Reads are self-timed by four
fixed-code timing replicas on one line, whose detector senses that line at a transistor's source,
so SENSE follows the read ports' own threshold from sf to fs, except at fs, 0.55 V, 70 C, where
it never fires. Retention: in standby the read ports, bitlines and their supply (RVDD) are parked
at ground and the cells hold their data on VDD. One column (16 cells, precharge, park and read
buffer) is drawn (layout/column.py) and its extraction stands in the read path of every bench.

```
 VDDD  CLK RST_N SLEEP A[3:0] WE RE D[15:0]                 Q[15:0] CAL_DONE CAL_FLAG ERR
         |                                                     ^
  +------v-----------------------------------------------------+--------------------+
  | sram_ctrl (rtl/sram_ctrl.sv, kit cells on VDDD): port guard, trim search, SLEEP  |
  +--+---------+-----------+---------+--------------------------^--------------------+
 - - | - - - - | - - - - - | - - - - | - - gates only - - - - -  | - - - - - - - - - -
 VDD | A WE RE | D         | TRIM    | SLEEP, CLK           lvlup x16 (Q is combinational)
  +--v---------v-----------v---------v--+                        |
  | inlatch x25: open while PRE_N low   |                        |
  +--+--------+------------+---------+--+                        |
  +--v------+ +v---------+ +v--------+ +v-----------------+ +-----+--------------+
  | rowdec  | | wdrv x16 | | replica | | timing: PREF      | | column x16         |
  | wldrv   | |          | |  trim:  | | interlock, SENSE, | |  16 bitcells (10T) |
  |  x16    | |          | |  VGND   | | PRE_N; rvdd       | |  precharge, park   |
  | dummyrow| |          | |  timing:| | header and clamp  | |  readbuf           |
  |  -> RWLD| |          | |  SENSE  | |                   | |  + 48 off ports    |
  +---------+ +----------+ +---------+ +-------------------+ +--------------------+
```

## Results

The tables below are the sign-off run's own (spec/table.md of `signoff run` on each
configuration), run by `bash .ci/run` (`make test`) on a clean clone of commit 30a5874,
2026-12-25, 97 minutes in all with six runs at a time and nothing else running; its circuits are
those of d36cf52 (later commits change comments, documents and the crossings script and its make
target). Every block is simulated from its schematic except the column, which is drawn and
simulated from its extraction in every bench that includes it; signoff's "on the schematic" says
that some block of the bench is still a schematic. The model's figures come from the real-number
model, the logic's from Icarus, the flow's from the routed controller. signoff/column.toml ended
SIGNOFF PASS and signoff/sram.toml SIGNOFF OPEN: everything that failed is on signoff/pending,
and the macro is not signed off.

What misses: read energy at tt (3.03 pJ against 2: 2.45 pJ from VDD, 0.58 pJ in the level
shifters), and the planted no_mp10 fault, which no figure of the design catches. Read access is
met at ss_cold, where the specification sets it (890.3 ns against 1000), but the same run's
macro bench reads in 1029.3 ns at sf_cold, so CLK's high phase must outlast that. The stretch
rows gate nothing: CLK to WLEN and SENSE to Q miss the plan's stage budgets at the cold corners,
and the model with 128 cells reads in 1069.6 ns at ss_cold. Outside CI, the macro under
mismatch at ss_cold sets CAL_FLAG in two samples of five, which read 1 and 85 bits wrong
(docs/macro_mismatch.md, commit 67b691d), and at fs, 0.55 V, 70 C the core neither reads nor
writes (signoff/pending, crossing_fs_hot). What misses, and why, is in signoff/pending; each
failure met while designing is in docs/failures.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibration, then a checkerboard and its inverse on four words, read back without error (typical) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Read access, clock rise to the slowest data bit, with the extracted column | at most 1000 | 890.31 | ns | ss_cold | 890.31 | 890.31 | met on the schematic |
| Read bitline high minus low at the sense instant, worst data on the other 63 cells | at least 40 | 63.987 | % of VDD | ff_hot | 63.987 | 100.62 | met on the schematic |
| Hold static noise margin, mean minus three sigma under mismatch, at 0.55 V, tt, 70 C | at least 60 | 186.84 | mV | tt temp=70 vdd=0.55, 3sigma of 50 samples | 186.84 | 230.4 | met on the schematic |
| Write without wordline boost, wordline rise to the slowest cell settled | at most 200 | 114.63 | ns | ss_cold | 3.367 | 114.63 | met on the schematic |
| Standby current from VDD of the 256 cells, the replicas and the periphery, parked | at most 1 | 0.25523 | uA | ff_hot | 0.25523 | 0.25523 | met on the schematic |
| Calibration settles within 16 cycles | at most 16 | 15 | cycles | tt | 15 | 15 | met on the schematic |
| Calibration flag clear at the end of the search | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| After calibration, a checkerboard and its inverse on four words read back without error | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Read energy per 16-bit word at 0.6 V, tt, 27 C: VDD, and the level shifters' share of VDDD | at most 2 | 3.0345 | pJ | tt | 3.0345 | 3.0345 | missed on the schematic |
| Real-number model against the transistors on read access | at most 15 | 5.0616 | % | tt | 1.1027 | 5.0616 | met on the schematic |
| Self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| The logic through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 991.7 | ns | tt | 991.7 | 991.7 | met |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.253 | ns | tt | 0.253 | 0.253 | met |
| A correct read at 0.45 V, typical | at most 0 | 0 | bits | tt vdd=0.45 | 0 | 0 | met on the schematic (stretch) |
| Read access at 0.45 V, typical | at most 5000 | 1260.7 | ns | tt vdd=0.45 | 1260.7 | 1260.7 | met on the schematic (stretch) |
| Both read-bitline levels at SENSE move at most 1% of VDD between all-0 and all-1 neighbours (design review R10) | at most 1 | 0.00015273 | % of VDD | ss_cold | 5.4545e-05 | 0.00015273 | met on the schematic |
| Adjacent trim codes among 1 to 7 that read 0x0000 and 0xFFFF on every bit, all 16 read buffers carrying the word (R2) | at least 3 | 5 | codes | tt | 5 | 6 | met on the schematic |
| No error after a write with SLEEP asked, standby, wake, a new search and the words read back (R5) | at most 0 | 0 | errors | ss_cold | 0 | 0 | met on the schematic |
| The read buffers' register clock back below 10% of VDD before the next precharge ends: the precharge phase over the time from its start to the clock low, the least over the bench's reads | at least 2 | 2.2051 |  | ss_cold | 2.2051 | 73.63 | met on the schematic |
| Time the precharge is on while a wordline or RWLD is above 10% of VDD (R1, R15) | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Read bitline swing at SENSE on the read slice under mismatch, every sample of ten (fixed seeds) | at least 40 | 54.558 | % of VDD | fs_cold sample 6 | 54.558 | 71.292 | met on the schematic |
| Standby current from VDD plus the level shifters' VDDD current, parked (second review, standby case) | at most 1 | 0.27272 | uA | ff_hot | 0.27272 | 0.27272 | met on the schematic |
| The real-number model's trim window: adjacent codes among 1 to 7 that read 15 fixed-seed random words and their complements without error | at least 3 | 7 | codes | tt | 7 | 7 | met on the schematic |
| The model with 128 cells on a bitline, its timing line grown with it: bitline swing at SENSE | at least 40 | 55.547 | % of VDD | ff_hot | 55.547 | 99.048 | met on the schematic (stretch) |
| The model with 128 cells on a bitline, its timing line grown with it: read access | at most 1000 | 1069.6 | ns | ss_cold | 1069.6 | 1069.6 | missed on the schematic (stretch) |
| The lowest of the 16 read bitlines and VGND at the CLK rise after the 0xFFFF read (design review R9) | at least 90 | 99.56 | % of VDD | ff_hot | 99.56 | 100 | met on the schematic |
| The plan's budget: CLK rise to WLENR at 50% of VDD, the marked read of the macro | at most 80 | 166.59 | ns | sf_cold | 9.68 | 166.59 | missed on the schematic (stretch) |
| The plan's budget: WLENR to SENSE, the far-end wordline and the bitline, the marked read of the macro | at most 550 | 302.24 | ns | ss_cold | 20.83 | 302.24 | met on the schematic (stretch) |
| The plan's budget: SENSE to the slowest user Q bit, capture and level shifter, the marked read of the macro | at most 150 | 637.35 | ns | sf_cold | 19.13 | 637.35 | missed on the schematic (stretch) |

The drawn column alone (signoff/column.toml, extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The drawn column alone: its far cell takes the extracted bitline and 48 off ports to half of VDD within the plan's 350 ns sense budget | at most 350 | 174.45 | ns | fs_cold | 11.783 | 174.45 | met |
| The drawn column's bitline precharged at the read's start | at least 98 | 99.912 | % of VDD | fs_cold | 99.912 | 100.36 | met |

Time of each bench in that run, summed over its runs (one thread each, so CPU minutes, from
the run folders' file times):

| bench | runs | minutes |
|---|---|---|
| macro | 5 | 211.6 |
| window | 5 | 75.1 |
| wake | 2 | 72.2 |
| timing | 5 | 44.0 |
| lowv | 1 | 38.3 |
| write | 5 | 25.2 |
| swing | 15 | 18.8 |
| standby | 1 | 5.6 |
| model | 5 | 3.5 |
| flow | 1 | 2.3 |
| snm | 50 | 1.2 |
| colread | 5 | 0.2 |
| logic | 1 | under 0.1 |

The controller through the kit's stock OpenROAD flow (bench flow, flow/run.sh; the same figures
in the clean-clone runs of ccd3df0, 55b74b0 and 30a5874): the detailed router leaves no
violation, and the routed design, with its extracted wiring, a 4 us clock and a 5% derate, keeps
991.7 ns of setup slack (q_core to the trim register at ss_100C_1v60) and 0.253 ns of hold slack
(a register's own feedback at ff_n40C_1v95). It holds 439 logic cells (56 flip-flops, and 82
port and repair buffers that the flow adds) and 136 tap cells on a die of 107 by 107 um. The
picture is the routed layout (make flow, then make flow-plot):

![The routed controller](docs/flow_layout.png)

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with the open EDA tools
and the sky130A kit under $PDK_ROOT); they install the Python packages they need:

    make        # builds the controller and runs the macro at the typical corner, printing its
                # figures (about 25 minutes)
    make test   # CI: builds everything from source, runs the project's tests, `signoff run` on
                # each configuration in signoff/, and prints signoff/pending (about 95 minutes)

A whole-core ngspice run holds about 3.3 GB, so `make test` lets signoff run six at a time
(SIGNOFF_JOBS=6) on this machine's 24 GB; no other simulation may run beside it.

The project needs `signoff`, the sign-off command of this machine: it runs the benches at the
five corners of the locked limits (signoff/sram.limits.toml) and judges every row. Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which holds every figure not yet met and every
part not yet built.

The project's two configurations are signoff/sram.toml (kind models: every row of the
specification, on schematic blocks with the drawn column extracted) and signoff/column.toml
(kind analog: the drawn column held to DRC in KLayout and Magic, LVS and extraction, with one
row on the column alone). `make layout` draws the column (layout/column.py, gdstk) into
build/gds and writes the netlists it is matched with into build/lvs; `make test` runs it first.

Longer runs are make targets outside CI, with their results recorded in docs/:

    make tables          # device tables (char/tables, docs/device-tables.md)
    make readport        # the read port's and the read buffer's stage-1 Monte Carlo
                         # (char/tables/readport_mc.csv, stage1_mc.csv, docs/read-port.md)
    make crossings       # the whole macro at fs and ff, 0.55 V, 70 C, and each block's shortest
                         # bench at ten crossings outside the five corners (docs/crossings.md)
    make macro-mismatch  # the whole macro, five mismatch seeds and the nominal at ss_cold
                         # and fs_cold (docs/macro_mismatch.md)
    make window-mismatch # the whole core's trim window, five mismatch seeds at tt and
                         # fs_cold (docs/window_mismatch.md; not run yet)
    make flow            # the controller through the stock OpenROAD flow (build/flow, about
                         # 2 minutes on two cores; CI runs it as the bench flow)
    make flow-plot       # its routed layout's picture (docs/flow_layout.png), after make flow

## Layout of the repository

- cells/: one SPICE subcircuit a block; cells/core.spice ties them (generated by tools/core_gen.py)
- rtl/: the controller and its d_cosim wrapper; tests/rtl/: its benches in Icarus (tb_sram_ctrl
  against a behavioural core, tb_logic around the real-number model, tb_reset; the last two are
  signoff's bench logic, `make logic-bench`)
- flow/: the controller through the stock OpenROAD flow (run.sh, config.mk, sram_ctrl.sdc),
  its timing at the slow and fast Liberty (sta.tcl), its figures (figures.py) and picture (plot.py)
- benches/: the ngspice decks and their scripts; signoff/sram.toml lists them with their rows
- layout/: the drawn column (column.py) and its pictures (plot.py, docs/layout_*.png)
- char/: device tables; docs/: failures.md (each design failure), layout notes, crossings;
  doc/design_review.rst: the review table
- model/: the core's real-number model (sram_model.sv), its bench (model_bench.py, the `model`
  bench of signoff/sram.toml) and its parameter file at tt (params_tt.txt); docs/model.md
- tests/: the project's own tests; tests/faults/: planted faults that signoff applies to a copy
