* bitcell: 10T retention cell, 6T latch with write access and a decoupled 3-high read stack
.subckt bitcell WWL RWL WBL WBLB RBL RVDD VDD VSS

* latch
* Pull-ups: pfet_01v8_lvt 0.84/1. A rising node's last 10% comes from its pull-up alone, at
* |Vds| near 0.2 V: 23 nA here at sf_cold against 0.96 nA for pfet_01v8 0.42/0.15 (1.38 nA at
* |Vds| = VDD, 3.3 nA/um; the 6.9 nA/um often quoted is the 1 um bin). Off 1.77 nA at ff_hot,
* about 0.45 uA for 256 cells. Longer or narrower bins leak less but need a wider access
* device at fs_cold, where this one gives 215 nA against a write (benches/unit_pullup.sp).
XMPQ q qb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMPQB qb q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* Pull-downs: L 0.18 for area against mismatch; off 0.5 pA/um at ff_hot. At tt the pull-ups are
* four times stronger (837 against 210 nA), which moves the trip point up by about 30 mV; the
* hold margin stays 84 mV at mean minus three sigma.
XMNQ q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNQB qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 as=0.145 ad=0.145 ps=1.58 pd=1.58

* write access
* nfet_01v8_lvt 2/0.5. At fs_cold the access device must outrun the fast pull-up (215 nA with
* the far node raised 0.15 V): 636 nA at fs_cold here, against 162 for the former 0.42/0.8 that
* wrote only after 1.4 us once the pull-ups were lvt. L 0.5 gives the most current per gate
* area at fs_cold, which keeps the write wordline's load down; off 29 pA at ff_hot.
XMAQ WBL WWL q VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMAQB WBLB WWL qb VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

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
