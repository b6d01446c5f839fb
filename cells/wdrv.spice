* wdrv: one column's write driver, NMOS pull-downs, keepers and restore
.subckt wdrv D WE WLENW RWLD PRE_N WBL WBLB VDD VSS

* data complement
* Settles in the precharge phase: pfet_01v8_lvt at L 1, 36 nA/um at sf_cold (pfet_01v8 at L 0.15:
* 6.9), 2.1 nA/um off at ff_hot when D = 1.
XPD db D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XND db D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pull-down: line select by data, then WE, then WLENW or RWLD
* WLENW turns the stack on with no gate between, and RWLD holds it until the dummy row is down.
* nfet_01v8_lvt at L 0.35: 192 nA/um at fs_cold, where the write is hardest (nfet_01v8 at L 0.15
* gives 7.6), and 13 pA/um off at ff_hot. At W 2 the line took 86 ns to fall to 10% at fs_cold.
* W 6: the held-low line sets the access device's Vgs, and at W 3 it sat 53 mV up while a
* cell was written at fs_cold, which cost the access device about a third of its current.
XNS0 WBL db y VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
XNS1 WBLB D y VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
XNE y WE z VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
XNW z WLENW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58
XNR z RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* keepers: each holds its line up only while the other one is low, so they never fight the low line
* pfet_01v8_lvt: in standby both lines sit at VDD and these hold no drain bias.
XPK0 WBL WBLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPK1 WBLB WBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* restore while PRE_N is low
* pfet_01v8_lvt 0.6/0.35, 390 nA at sf_cold, brings back a written line of about 15 fF in tens of ns.
XPR0 WBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPR1 WBLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78

* static hold at VDD, always on
* Keeps both lines at VDD in standby, when neither keeper conducts and PRE_N is high. pfet_01v8
* 0.42/0.25: 6.5 nA/um at fs_cold against the pull-down's 192, 0.21 at sf_cold, still some
* ten times the cells' access leakage.
XPH0 WBL VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPH1 WBLB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

Cdb db VSS {cwire*0.2f*5}
.ends wdrv
