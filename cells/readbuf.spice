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

* register clock, four stages after SENSE
* SENSE fires once the slowest bitline has swung about half of VDD; by then a zero's o2 has
* flipped at every corner (read slice), and the four stages give the master time to settle. The
* drawn column's wiring loads them; no estimate is added.
* c1 and ckb rest high and must be back before the next precharge ends: their pull-ups are
* pfet_01v8_lvt at L 0.35 (1.27 uA/um at ss_cold, 653 nA/um at sf_cold) from VDD, on while they
* rest, so their leakage never counts. c2 and ck rest low and pull up from RVDD through 0.84/0.5,
* whose off-current the read energy pays between accesses. At tt a zero's m1 reaches 20% of VDD
* 16 ns before ck rises (read slice), the thinnest margin of the corners.
XCI1N c1 SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI1P c1 SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI2N c2 c1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI2P c2 c1 RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XCI3N ckb c2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI3P ckb c2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI4N ck ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCI4P ck ckb RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* master, transparent while ck is low; its input pull-up from RVDD
XMA1 m1 ck ma VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XMA2 ma o2 RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.063 ps=1.42 pd=0.3
* the pull-down follows a zero's o2, which settles near SENSE: 0.84 wide
XMA3 m1 ckb mb VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.126 ad=0.2436 ps=0.3 pd=2.26
XMA4 mb o2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.126 ps=2.26 pd=0.3
* m2 must follow within a few stage delays of ck at sf_cold, where pfet_01v8 0.42/0.15
* gives 2.9 nA and the master fed a stale m2 back when ck rose: pfet_01v8_lvt at L 1
XMIN m2 m1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMIP m2 m1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* master feedback, closed while ck is high; the long NMOS limits the fight while ck and ckb overlap
XMF1 m1 ckb mc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XMF2 mc m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XMF3 m1 ck md VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XMF4 md m2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3

* slave, transparent while ck is high; it holds Q through standby on its VDD feedback
* Its two nodes are the outputs: QB follows o2, which is low for a one, and Q is QB inverted. The
* level shifter's inputs then move one stage apart with the falling one first for a one, so its
* mirror never fights a high INB there (inverters after the slave made Q rise before QB fell, and
* the shifters took 1.5 pJ of the read's 3.5 at tt). The input stack lifts QB into the L 1 gate of
* XSIP: 0.84/0.35 from RVDD (0.42/0.5 took 200 ns at sf_cold), off in standby.
XSA1 QB ckb sa VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.126 ad=0.2436 ps=0.3 pd=2.26
XSA2 sa m1 RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.126 ps=2.26 pd=0.3
XSA3 QB ck sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XSA4 sb m1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XSIN Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSIP Q QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XSF1 QB ck sc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XSF2 sc Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XSF3 QB ckb sd VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XSF4 sd Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3

.ends readbuf
