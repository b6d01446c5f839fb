* bitcell: 10T retention cell, 6T latch with write access and a decoupled 3-high read stack
.subckt bitcell WWL RWL WBL WBLB RBL RVDD VDD VSS

* latch
* Pull-ups at minimum L: at sf_cold pfet_01v8 gives only 6.9 nA/um (L 0.15) and 0.83 (L 0.2),
* and the rising node has to settle within 200 ns of the write. Off: 1.8 nA/um at ff_hot.
XMPQ q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPQB qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Pull-downs: tt balances the pull-ups (286 against 271 nA/um), which centres the hold butterfly.
* L 0.18 for area against mismatch; off 0.5 pA/um at ff_hot.
XMNQ q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNQB qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 as=0.145 ad=0.145 ps=1.58 pd=1.58

* write access
* nfet_01v8_lvt at L 0.8 has the smallest sf/fs spread (1320/309 nA/um, against 219/7.6 for
* nfet_01v8 at 0.15), so it overpowers the fast fs pull-up (179 nA/um) and still leaks only
* 10 pA/um at ff_hot. nfet_01v8 would need 4.7 um per device to write at fs_cold.
XMAQ WBL WWL q VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMAQB WBLB WWL qb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* read stack, RBL to VSS, discharges RBL when q = 1
* L 0.35 for 270 nA/um at ss_cold against 61 at L 0.15; three in series give the read current.
XMR1 RBL RWL a VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.09 ps=1.78 pd=0.9
XMR2 a q b VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.09 ad=0.09 ps=0.9 pd=0.9
XMR3 b RWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.09 ad=0.174 ps=0.9 pd=1.78
* Holds node a at RVDD while the row is idle, so an idle port leaks into RBL the same whatever q is.
* Minimum size: it only outruns leakage. Its source parks with RVDD in standby.
XMP10 a RWL RVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* internal wiring
Cq q VSS {cwire*0.3f}
Cqb qb VSS {cwire*0.3f}
.ends bitcell
