* wdrv: one column's write driver, NMOS pull-downs, keepers and restore
.subckt wdrv D WE WLENW RWLD PRE_N WBL WBLB VDD VSS

* data complement
* D moves while CLK is low (2 us), so db only has to settle in the precharge phase: pull-up two
* pfet_01v8_lvt 0.84/0.8 in series (53 nA/um each at sf_cold), db up in 444 ns there; pull-down
* two nfet_01v8_lvt 0.42/0.35 (192 nA/um at fs_cold), db down in 198 ns at fs_cold (unit bench).
* Both are stacks because D is held in standby: parked, the driver draws 2.0 nA at ff_hot in the
* worse data state (unit bench), where one pfet_01v8_lvt 0.84/0.35 would leak about 0.1 uA.
XPD0 dp D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPD1 db D dp VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.8 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XND1 db D dn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XND0 dn D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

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
* RWLD's branch keeps the low line held from WLENW's fall until the dummy row is down; it only
* holds a line already low, so 2/0.35, a third of the main branch
XNR z RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* holds of the high line (design review W1): with PMOS access the high write bitline gives the
* rising node all its charge, so it is held from both ends. The cross-coupled keepers, pfet_01v8_lvt
* 3/0.35, hold each line up only while the other one is low, so they never fight the low line;
* the data-gated holds, 5/0.35, are on for the line that stays high from the moment D settles,
* before WWLB falls. Together they keep the high line's sag at 3.3 to 4.9% of VDD at the five
* corners (write bench, wbl_sag_pct; limit of the review 5%); with 0.42/0.35 keepers alone it
* sagged 8 to 11% at the cold corners (design review W1). In standby both lines sit at VDD and
* these hold no drain bias.
XPK0 WBL WBLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
XPK1 WBLB WBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
XPG0 WBL db VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
XPG1 WBLB D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58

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
