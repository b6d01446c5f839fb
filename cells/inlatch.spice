* inlatch: one input latch, open while PRE_N is low, VDDD-level input on gates only
.subckt inlatch IN PRE_N OUT OUTB VDD VSS

* local clock phase
* Pull-ups in pfet_01v8_lvt at L 1: 36 nA/um at sf_cold and 2.1 nA/um off at ff_hot. pfet_01v8
* at L 0.18 (1.75 nA/um) took over 1 us to open the latch at sf_cold, and at L 0.15 (6.9) the
* latch still took 1.2 us to follow a falling input.
XPC pre PRE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNC pre PRE_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input clocked inverter, x = not IN while open
* IN swings to VDDD: on the PMOS gate that is 1.4 V of reverse drive, so it is simply off.
* nfet_01v8_lvt at L 0.35 for 192 nA/um at fs_cold (nfet_01v8 at L 0.15: 7.6).
XPI1 pi IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPI2 x PRE_N pi VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNI2 x pre ni VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNI1 ni IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output, OUT = IN
* Drives a decoder input and some 20 um of wire: 0.84 um gives 30 nA at sf_cold and leaks
* 1.8 nA at ff_hot while OUT is low.
XPO OUT x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNO OUT x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* feedback clocked inverter, on while PRE_N is high
* Never fights the input stage, so it is small and long: 92 pA/um off at ff_hot.
XPF1 pf OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPF2 x pre pf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNF2 x PRE_N nf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNF1 nf OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* complement
XPB OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNB OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

Cx x VSS {cwire*0.2f*5}
Cpre pre VSS {cwire*0.2f*5}
.ends inlatch
