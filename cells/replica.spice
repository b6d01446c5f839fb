* replica: a bitline of hard-wired read ports with a 1-2-4 trim leg
.subckt replica RWLD PRE_N PARK TRIM2 TRIM1 TRIM0 RVDD RBLR VDD VSS scale=1 pitches=64

* the port that reads a one whenever RWLD is high, as the bitcell's
* scale repeats the reading port, the trim legs and the precharge: the trim replica runs at 4 to
* stay stiff against the charge that 16 stage-1 outputs dump into it
XMR1 RBLR RWLD a VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.09 ps=1.78 pd=0.9 m={scale}
XMR2 a VDD b VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.09 ad=0.09 ps=0.9 pd=0.9 m={scale}
XMR3 b RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.09 ad=0.174 ps=0.9 pd=1.78 m={scale}
XMP10 a RWLD RVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m={scale}

* 63 idle ports, as offcells (one mismatch draw)
XIR1 RBLR VSS ia VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.09 ps=1.78 pd=0.9 m=63
XIR2 ia VSS ib VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.09 ad=0.09 ps=0.9 pd=0.9 m=63
XIR3 ib VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.09 ad=0.174 ps=0.9 pd=1.78 m=63
XIP10 ia VSS RVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=63

* trim leg: unit = four lvt devices in series, the read port's own type and length, so it tracks
* the cell at every corner (0.58 to 0.72 of a port from fs_cold to sf_cold)
XT00 RBLR RWLD t0a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.72 pd=1.42 m={scale*1}
XT01 t0a TRIM0 t0b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.063 ps=0.72 pd=0.72 m={scale*1}
XT02 t0b RWLD t0c VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.063 ps=0.72 pd=0.72 m={scale*1}
XT03 t0c TRIM0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.72 m={scale*1}
XT10 RBLR RWLD t1a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.72 pd=1.42 m={scale*2}
XT11 t1a TRIM1 t1b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.063 ps=0.72 pd=0.72 m={scale*2}
XT12 t1b RWLD t1c VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.063 ps=0.72 pd=0.72 m={scale*2}
XT13 t1c TRIM1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.72 m={scale*2}
XT20 RBLR RWLD t2a VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.72 pd=1.42 m={scale*4}
XT21 t2a TRIM2 t2b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.063 ps=0.72 pd=0.72 m={scale*4}
XT22 t2b RWLD t2c VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.063 ps=0.72 pd=0.72 m={scale*4}
XT23 t2c TRIM2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.72 m={scale*4}

* precharge and park, as the column's
XMPRE RBLR PRE_N RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78 m={scale}
XMPARK RBLR PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* cell pitches of bitline: 0.59 fF a cell on the drawn column (3.175 um pitch, extracted)
Cw RBLR VSS {cwire*0.59f*pitches}
.ends replica
