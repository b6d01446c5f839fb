* timing: precharge, wordline enables and the self-timed sense
.subckt timing CLK SLEEPS RE WE PREF RWLD TBL PRE_N WLENR WLENW SENSE PARK RVDD VDD VSS

* Every gate whose output rests low in standby takes its pull-up from RVDD, which parks at 0 V:
* it can then use pfet_01v8_lvt (653 nA/um at sf_cold, L 0.35) without leaking (116 nA/um off at
* ff_hot). Gates that rest high pull up from VDD through a PMOS that is on in standby. NMOS are
* nfet_01v8_lvt at L 0.35: 192 nA/um at fs_cold against 7.6 for nfet_01v8, and 13 pA/um off.
* CLK and SLEEPS come at VDDD level and meet gates only.

* sleep, awake high
XIS1N s1 SLEEPS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIS1P s1 SLEEPS RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* park drive: 18 park gates and 150 um of wire
XIPKN PARK s1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIPKP PARK s1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* clock, gated in standby
XNCKN0 clkn CLK nck_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XNCKN1 nck_0 s1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XNCKP0 clkn CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNCKP1 clkn s1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

XICKN clki clkn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XICKP clki clkn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* dummy wordline down
* Schmitt stage: RWLD falling trips it where the long input pair XIRP1 against the feedback
* device XIRP3 lets ry rise, a ratio of two pfet_01v8_lvt. The P/N skew still moves it: RWLD
* stands at 24% of VDD at fs_cold and near 0 at the slow-PMOS corners when rwldn rises (timing
* bench), so PRE_N's narrow pull-down below keeps the precharge off until RWLD is under 10%.
XIRP1 ry RWLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 as=0.174 ad=0.174 ps=1.78 pd=1.78
XIRP2 rwldn RWLD ry VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 as=0.174 ad=0.174 ps=1.78 pd=1.78
XIRP3 ry rwldn VSS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIRN1 rx RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
XIRN2 rwldn RWLD rx VSS sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
XIRN3 rx rwldn VDD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* precharge request: clock low, RWLD down, awake
XNPRN0 prn clkn npr_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XNPRN1 npr_0 rwldn npr_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.063 ps=0.3 pd=0.3
XNPRN2 npr_1 s1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XNPRP0 prn clkn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNPRP1 prn rwldn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNPRP2 prn s1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

XIP1N pn1 prn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XIP1P pn1 prn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PRE_N driver, about 150 fF: 2.6 uA at sf_cold lifts it in 20 ns. The pull-down is kept
* narrow so that PRE_N leaves 90% of VDD a little after RWLD has reached 10% at fs_cold.
XIP2N PRE_N pn1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIP2P PRE_N pn1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* far end of PRE_N: weak NMOS puts the trip high, so WLEN waits until the precharge is off;
* prefd is PREF detected (SPICE names are case-blind, so it may not be called pref)
XIPFN pfn PREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIPFP pfn PREF RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

XIPF2N prefd pfn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIPF2P prefd pfn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* timing replica below its trip
* TBL meets a source, not a gate: tdd, precharged with the bitlines, is dumped into TBL once
* TBL has fallen about an NMOS threshold below RVDD. That threshold is an nfet_01v8_lvt's, as
* the read ports' are, so the trip follows the cells from sf to fs, and the small tdd swings fast
* enough for the inverter after it that its P/N skew costs only a few ns. No keeper: at fs
* any pfet_01v8_lvt holds tdd against XITND, and tdd floats for one read at most.
XITPD tdd PRE_N RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XITND tdd RVDD TBL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XITN tdet tdd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XITP tdet tdd RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Ctdd tdd VSS {cwire*0.5f}

* sense set, read cycles only
XNSSN0 setn tdet nss_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNSSN1 nss_0 RE nss_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNSSN2 nss_1 clki VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNSSP0 setn tdet VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNSSP1 setn RE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNSSP2 setn clki VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* sense latch, cleared while precharging
* sl rests low in standby, so its pull-ups come from RVDD
XNSAN0 sl setn nsa_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XNSAN1 nsa_0 rstx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XNSAP0 sl setn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNSAP1 sl rstx RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

XNSBN0 rstx sl nsb_0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XNSBN1 nsb_0 PRE_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XNSBP0 rstx sl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNSBP1 rstx PRE_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

XISB1N slb sl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XISB1P slb sl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* SENSE to 16 read buffers, about 35 fF
XISB2N SENSE slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XISB2P SENSE slb RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* read wordline enable, ends at SENSE
* prefd comes last, so it sits next to the output; the stack is 1 um wide for about 60 ns
* less from CLK to WLEN at ss_cold
XNWRN0 wrn prefd nwr_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNWRN1 nwr_0 clki nwr_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNWRN2 nwr_1 RE nwr_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNWRN3 nwr_2 slb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNWRP0 wrn clki VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNWRP1 wrn prefd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNWRP2 wrn RE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNWRP3 wrn slb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* to 17 row drivers
XIWRN WLENR wrn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIWRP WLENR wrn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* write wordline enable, ends at CLK fall
XNWWN0 wwn prefd nww_0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNWWN1 nww_0 clki nww_1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNWWN2 nww_1 WE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNWWP0 wwn clki VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNWWP1 wwn prefd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNWWP2 wwn WE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

XIWWN WLENW wwn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XIWWP WLENW wwn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* internal wiring
Cclki clki VSS {cwire*2f}
Cpref prefd VSS {cwire*2f}
Csl sl VSS {cwire*1f}
.ends timing
