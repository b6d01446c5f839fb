* readbuf: replica-referenced read buffer with its output register
.subckt readbuf RBL VGND PRE_N SENSE Q QB RVDD VDD VSS

* NMOS are nfet_01v8_lvt at L 0.35 (192 nA/um at fs_cold, 13 pA/um off at ff_hot). Pull-ups
* of nodes that rest low in standby come from RVDD, which parks, so they can be pfet_01v8_lvt
* (653 nA/um at sf_cold); pull-ups of nodes that hold state in standby come from VDD through
* pfet_01v8, 1.8 nA/um off at ff_hot.

* stage 1, source on the trim replica's bitline
* A zero leaves RBL high, so MN1 pulls o1 down to VGND; a one drops RBL with VGND and MN1 stays
* off. Narrow, to keep RBL's load small.
XMN1 o1 RBL VGND VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* keeper for ones: turns on as RBL falls
XMP1 o1 RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* o1 reset while precharging: 5.8 nA at sf_cold restores 3 fF in about 300 ns
XMR o1 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Co1 o1 VSS {cwire*1f}

* stage 2, trip above mid-supply so a zero's o1, which only reaches VGND, reads low
XMP2 o2 o1 RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* register clock, six stages after SENSE
* SENSE fires once the slowest bitline has swung about half of VDD; by then a zero's o2 has
* flipped at every corner (read slice), and the six stages give the master time to settle. The
* drawn column's wiring loads them; no estimate is added.
* c1, c3 and ckb rest high and must be back before the next precharge ends: their pull-ups are
* pfet_01v8_lvt from VDD, on while they rest, so they leak nothing in standby. At 0.84/0.5 the
* register clock is back low 519 ns after the precharge starts at ss_cold and 388 at sf_cold, a
* margin of 3.7 and 5.0 on the 1.94 us precharge phase (0.42/1: 1256 and 1937 ns, 1.5 and 1.0;
* read slice); on the whole core the timing bench gives 2.14 at ss_cold and 4.30 at sf_cold.
* The gate area is that of 0.42/1, so SENSE, c2 and c4 carry the same load and the clock's rise
* after SENSE is kept (26.4 ns at tt against 25.6 before, read slice, 2 ns steps).
XCI1N c1 SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI1P c1 SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XCI2N c2 c1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI2P c2 c1 RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI3N c3 c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI3P c3 c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XCI4N c4 c3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI4P c4 c3 RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI7N ckb c4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI7P ckb c4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XCI8N ck ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI8P ck ckb RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* master, transparent while ck is low; its input pull-up from RVDD
XMA1 m1 ck ma VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XMA2 ma o2 RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XMA3 m1 ckb mb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XMA4 mb o2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3
* m2 and Q must follow within a few stage delays of ck at sf_cold, where pfet_01v8 0.42/0.15
* gives 2.9 nA and the master fed a stale m2 back when ck rose: pfet_01v8_lvt at L 1
XMIN m2 m1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMIP m2 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* master feedback, closed while ck is high; the long NMOS limits the fight while ck and ckb overlap
XMF1 m1 ckb mc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XMF2 mc m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XMF3 m1 ck md VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XMF4 md m2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3

* slave, transparent while ck is high; it holds Q through standby on its VDD feedback.
* Its own nodes are the outputs: QB is its input node and Q its inverter, so for a one QB falls
* a stage before Q rises, and for a zero QB rises a stage before Q falls, the order the level
* shifter flips in. Separate output inverters let Q rise 12 ns before QB fell on a read of
* ones, and each shifter's mirror fought its other side meanwhile (read slice at tt: 62 fJ for
* a flip each way against 142, and a read of 0 at 123 ns against 143). Each node carries one
* shifter gate (about 1 fF) and its wire.
XSA1 QB ckb sa VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XSA2 sa m1 RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XSA3 QB ck sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XSA4 sb m1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XSIN Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSIP Q QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSF1 QB ck sc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XSF2 sc Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XSF3 QB ckb sd VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XSF4 sd Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3

.ends readbuf
