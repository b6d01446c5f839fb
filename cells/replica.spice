* replica: a bitline of hard-wired read ports with a 1-2-4 trim leg
.subckt replica RWLD PRE_N PARK TRIM2 TRIM1 TRIM0 RVDD RBLR VDD VSS scale=1 pitches=64

* the port that reads a one whenever RWLD is high, as the bitcell's
* scale repeats the reading port, the trim legs and the precharge: the trim replica runs at 2 to
* stay stiff against the charge that 16 stage-1 outputs dump into it
XMR1 RBLR RWLD a VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.58 ps=2.28 pd=4.58 m={scale}
XMR3 a RWLD b VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28 m={scale}
XMR2 b VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.58 ad=0.28 ps=4.58 pd=2.28 m={scale}
XMP10 a RWLD RVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m={scale}

* 63 idle ports, as offcells (one mismatch draw)
XIR1 RBLR VSS ia VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.58 ps=2.28 pd=4.58 m=63
XIR3 ia VSS ib VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28 m=63
XIR2 ib VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.58 ad=0.28 ps=4.58 pd=2.28 m=63
XIP10 ia VSS RVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=63

* trim leg: unit = four nfet_01v8_lvt in series, the read port's own W/L, so it tracks the cell:
* 0.74 to 0.75 of a port at all five corners (units of 1/0.8 give 0.30 to 0.35, 0.42/0.5 0.14
* to 0.28). Only the first device's gate is RWLD, so 14 units load RWLD with 14 gates; the
* others take TRIM, which is steady through a read.
XT00 RBLR RWLD t0a VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.58 ps=2.28 pd=4.58 m={scale*1}
XT01 t0a TRIM0 t0b VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28 m={scale*1}
XT02 t0b TRIM0 t0c VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28 m={scale*1}
XT03 t0c TRIM0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.58 ad=0.28 ps=4.58 pd=2.28 m={scale*1}
XT10 RBLR RWLD t1a VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.58 ps=2.28 pd=4.58 m={scale*2}
XT11 t1a TRIM1 t1b VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28 m={scale*2}
XT12 t1b TRIM1 t1c VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28 m={scale*2}
XT13 t1c TRIM1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.58 ad=0.28 ps=4.58 pd=2.28 m={scale*2}
XT20 RBLR RWLD t2a VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.58 ps=2.28 pd=4.58 m={scale*4}
XT21 t2a TRIM2 t2b VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28 m={scale*4}
XT22 t2b TRIM2 t2c VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28 m={scale*4}
XT23 t2c TRIM2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.58 ad=0.28 ps=4.58 pd=2.28 m={scale*4}

* precharge and park, as the column's
XMPRE RBLR PRE_N RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78 m={scale}
XMPARK RBLR PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* cell pitches of bitline: 0.58 fF a cell on the drawn column (3.715 um pitch, extracted)
Cw RBLR VSS {cwire*0.58f*pitches}
.ends replica
