* lvlup: VDD to VDDD level shifter, current-limited cross-coupled pair
.subckt lvlup IN INB OUT VDD VDDD VSS

* input pair
* nfet_01v8_lvt at L 1: 350 nA/um at fs_cold with 0.55 V on the gate (nfet_01v8 at L 0.8 gives 30),
* and 13 pA/um off at ff_hot. 6 um sinks about 2.1 uA, twice what the limiter passes at fs_cold.
XNX x IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XNY y INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* current limiters, gates on VSS
* A plain pair would hold the high side with the full 1.95 V on a fast PMOS (tens of uA) against
* an input NMOS of some hundreds of nA. pfet_01v8 0.42/16 passes 1.06 uA at fs_cold, 1.95 V, and
* still 0.35 uA at sf_cold, 1.6 V, enough to lift the rising side in tens of ns.
XPLX sx VSS VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPLY sy VSS VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* cross-coupled pair
* pfet_01v8_hvt: the off side holds the full VDDD, 2.5 pA/um at ff_hot against 1810 for pfet_01v8
XPX x y sx VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPY y x sy VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output inverter, OUT = IN
* hvt pull-up and nfet_01v8 at L 0.18 keep the VDDD leakage in pA; the load is one kit buffer.
XPO OUT x VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNO OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* same load on y as on x
XPD yd y VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XND yd y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* internal wiring, about 10 um a node
Cx x VSS {cwire*0.2f*10}
Cy y VSS {cwire*0.2f*10}
.ends lvlup
