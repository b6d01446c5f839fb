* offcells: the 48 idle read ports a bitline carries beyond the array, with their wire
.subckt offcells RBL RVDD D VDD VSS
* Same devices as the bitcell's read port with RWL low. m=48 is allowed here, so the 48 ports
* share one mismatch draw; their data is D.
XMR1 RBL VSS a VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.58 ps=2.28 pd=4.58 m=48
XMR3 a VSS b VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.28 ad=0.28 ps=2.28 pd=2.28 m=48
XMR2 b D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.8 as=0.58 ad=0.28 ps=4.58 pd=2.28 m=48
XMP10 a VSS RVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=48

* 48 cell pitches of bitline: 0.58 fF a cell on the drawn column (3.715 um pitch, extracted)
Cw RBL VSS {cwire*0.58f*48}
.ends offcells
