* bitcell: 10T retention cell, nfet_01v8/pfet_01v8 latch, PMOS write access, decoupled read stack
.subckt bitcell WWLB RWL WBL WBLB RBL RVDD VDD VSS

* latch
* Pull-ups pfet_01v8 0.42/0.35: they only hold a node. At L 0.35 a pfet_01v8 gives 0.022 nA/um
* at sf_cold and leaks 0.12 pA/um at ff_hot (L 0.15: 6.9 nA/um and 1.8 nA/um), so 256 cells
* leak about 15 pA through them. A rising node is pulled all the way by its access device.
XMPQ q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPQB qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Pull-downs nfet_01v8 1/0.5: near threshold L 0.5 carries 2.6 times the current of L 0.15 at
* fs_cold (19.5 against 7.6 nA/um) with a quarter of its Vt spread, and leaks 2.3 pA/um at
* ff_hot. Each finishes the falling node once the rising one turns it on: q carries MR2's gate,
* and at W 0.5 it took 180 ns to reach 10% of VDD at ss_cold (write bench), 116 at W 1; the hold
* margin falls from 228 to 187 mV at mean minus three sigma.
XMNQ q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNQB qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* write access, gate WWLB: idle at VDDD, active at VSS
* pfet_01v8_lvt 0.84/0.35: 550 nA at sf_cold with the gate at VSS, so the high write bitline
* pulls its node all the way to VDD against the pull-down. The low side only brings its node
* down to about a threshold; the pull-down finishes it. Idle, the gate sits 1 V or more above
* the bitline and the device leaks under 1 fA (0.1 uA/um at Vgs 0, ff_hot).
XMAQ WBL WWLB q VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMAQB WBLB WWLB qb VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* read stack RBL-MR1(RWL)-a-MR3(RWL)-b-MR2(q)-VSS, discharges RBL when q = 1
* MR2 has its source on VSS, so its channel stays inverted and a read draws no charge from q.
* nfet_01v8_lvt 2/0.8, from a 150-sample Monte Carlo of the cell (Read port and read buffer
* under mismatch, char/readport.py): 236 nA at fs_cold, the slowest corner, with 6.0% sigma over
* mean, so the cell at mean minus 4 sigma keeps 180 nA and swings 64 ports and their wire by
* 40% of VDD in 171 ns (2/0.5: 196 nA, 8.1%, 232 ns; 0.6/0.35: 37 nA, 19%). L 0.8 costs gate
* area on RWL (13 fF a cell against 8.5) but none on RBL, whose drain is the same.
XMR1 RBL RWL a VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.58 ps=2.28 pd=4.58
XMR3 a RWL b VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28
XMR2 b q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.58 ad=0.28 ps=4.58 pd=2.28
* Holds node a at RVDD while the row is idle, so an idle port leaks into RBL the same whatever q
* is. Minimum size: it only outruns leakage. Its source parks with RVDD in standby.
XMP10 a RWL RVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* internal wiring
Cq q VSS {cwire*0.3f}
Cqb qb VSS {cwire*0.3f}
.ends bitcell
