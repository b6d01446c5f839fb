* rvdd: switched supply for the read ports, precharge and wordline drivers
.subckt rvdd RVDD_N RVDD VDD VSS

* header
* pfet_01v8_lvt at L 0.35 (6690 nA/um at tt, 653 at sf_cold), 20 um: the recharge of 18 read
* bitlines after a read sets the width. With 10 um the average drop was 2.6% at sf_cold. In standby its gate
* sits at VDDD, a reverse drive of 1 V or more, so its 116 nA/um of zero-bias leakage at ff_hot
* does not apply.
XPH1 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
XPH2 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
XPH3 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
XPH4 RVDD RVDD_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58

* clamp to VSS in standby, gate at VDDD
XNC RVDD RVDD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* decap: the heavier wordline is about 80 fF, 44 fC at 0.55 V; 4 pF (2 fF/um2) holds that to
* 11 mV, 2% of VDD, before the header acts.
XC RVDD VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* wire to the array, 100 um
Cw RVDD VSS {cwire*0.2f*100}
.ends rvdd
