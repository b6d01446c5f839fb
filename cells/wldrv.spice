* wldrv: one row's read and write wordline drivers, last stage on RVDD
.subckt wldrv SEL WLENR WLENW RWL WWL RVDD VDD VSS

* read wordline: NAND2 on VDD, inverter on RVDD
* NAND2 pull-up in pfet_01v8_lvt (653 nA/um at sf_cold): idle and in standby its output sits at
* VDD, so it holds no drain bias and leaks nothing. Series NMOS: nfet_01v8_lvt at L 0.35,
* 192 nA/um at fs_cold, 13 pA/um off at ff_hot.
XPRA rn SEL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPRB rn WLENR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNRA rn WLENR rs VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNRB rs SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* The row's 16 read ports and wire come to about 60 fF: pfet_01v8_lvt 1/0.35 gives 650 nA at
* sf_cold (pfet_01v8 1/0.15 gives 6.9 nA). Its source parks with RVDD, so standby costs nothing.
XPRO RWL rn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNRO RWL rn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* write wordline, the same, sized for the heavier line
XPWA wn SEL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPWB wn WLENW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNWA wn WLENW ws VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XNWB ws SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
* 32 access gates (nfet_01v8_lvt 2/0.5) and wire, about 160 fF (estimate). Pull-up three times
* the read line's, for the write's rise at sf_cold; its source parks with RVDD. Pull-down three
* times too, so the line still falls before RWLD, whose dummy row carries the former 0.42/0.8 load.
XPWO WWL wn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
XNWO WWL wn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58

* the row's wire, 16 pitches of 3 um, is carried here
Crn rn VSS {cwire*0.2f*3}
Cwn wn VSS {cwire*0.2f*3}
CwR RWL VSS {cwire*0.2f*48}
CwW WWL VSS {cwire*0.2f*48}
.ends wldrv
