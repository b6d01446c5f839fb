* offcells: the 48 idle read ports a bitline carries beyond the array, with their wire
.subckt offcells RBL RVDD D VDD VSS
* Same devices as the bitcell's read port with RWL low. m=48 is allowed here, so the 48 ports
* share one mismatch draw; their data is D.
XMR1 RBL VSS a VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.09 ps=1.78 pd=0.9 m=48
XMR2 a D b VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.09 ad=0.09 ps=0.9 pd=0.9 m=48
XMR3 b VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.09 ad=0.174 ps=0.9 pd=1.78 m=48
XMP10 a VSS RVDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 m=48

* 48 cell pitches of bitline: 0.59 fF a cell on the drawn column (3.175 um pitch, extracted)
Cw RBL VSS {cwire*0.59f*48}
.ends offcells
