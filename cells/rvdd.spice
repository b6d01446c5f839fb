* rvdd: switched supply for the read ports, precharge and wordline drivers
.subckt rvdd RVDD_N RVDD VDD VSS

* header
* pfet_01v8_lvt at L 0.35 (6690 nA/um at tt, 653 at sf_cold), six of 8 um: the recharge of the 18
* read bitlines and the replicas after a read, and a row's RWL of about 250 fF (read gates of
* 2/0.8), set the width (10 um gave a 2.6% average drop at sf_cold with the former cell). In standby
* its gate sits at VDDD, a reverse drive of 1 V or more, so its 116 nA/um of zero-bias leakage
* at ff_hot does not apply (the header leaks 8 pA parked, unit bench).
XPH1 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPH2 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPH3 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPH4 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPH5 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPH6 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58

* clamp to VSS in standby, gate at VDDD
XNC RVDD RVDD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* decap: a row's RWL of about 250 fF and RWLD's 380 fF take some 0.35 pC at 0.55 V as the read
* starts; two MIM of 45 x 45 um (2 fF/um2, 8.1 pF) hold RVDD's droop during a read to 2.0 to
* 3.7% of VDD at the five corners (unit bench, droop_read_pct; design review W5); with the trim
* replica on the dummy read wordline 2.4% at sf_cold, 2.3% at ss_cold and 2.6% at tt.
XC1 RVDD VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XC2 RVDD VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* wire to the array, 100 um
Cw RVDD VSS {cwire*0.2f*100}
.ends rvdd
