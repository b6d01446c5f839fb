* lvlup: VDD to VDDD level shifter, a latch flipped by self-cut current mirrors
.subckt lvlup IN INB OUT VDD VDDD VSS
* z follows IN and zb follows INB. When IN rises, XNA draws current through the diode XDA, and
* the mirror XMA lifts z; z turns the keeper XKZB off and XPZB on, so zb falls through the same
* input NMOS; zb low then cuts the diode branch (XCA) and turns the keeper XKZ on. INB does the
* same on the other side. No PMOS is fully on against an input NMOS, and no path from VDDD to
* VSS conducts once the latch has flipped. Each input drives one gate. The latch's state is set
* by the inputs at every flip, so it needs no start-up.

* input NMOS
* nfet_01v8_lvt 0.42/0.5: 172 nA at fs_cold with 0.55 V on the gate, 12 pA off at ff_hot;
* about 1 fF of gate against 50 fF for the 6/1 pair before.
XNA na IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNB nb INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* diode branches, cut when the latch has flipped
XCA a zb na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCB b z nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* long diode: the mirror gives several times its current, so the branch adds little charge
XDA a a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDB b b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* mirror outputs
* While armed, the mirror passes the input NMOS's leakage many times over into the low side:
* 0.74 nA a shifter at ff_hot, the larger of the two static states.
XMA z a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMB zb b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* pull-downs through the input NMOS, on once the other side is up
XPZB zb z na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPZ z zb nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* keepers
* pfet_01v8_hvt, 5 pA off at ff_hot. They never fight an input NMOS (the mirror turns each off
* first), so minimum size.
XKZ z zb VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XKZB zb z VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output inverter, OUT = IN; the load is one kit buffer
* zb falls through the input NMOS, slowly at fs_cold (tens of ns); the pull-up at L 0.35 limits
* the crowbar current meanwhile (0.42/0.15 took 140 fJ a rising flip at fs_cold, this 58).
* pfet_01v8_hvt at W 0.42 and L 0.45 to 0.6 fails the model's parameter check at ss.
XPO OUT zb VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNO OUT zb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* internal wiring: fourteen minimum devices, about 6 um on z and zb, 3 um on a and b
Cz z VSS {cwire*0.2f*6}
Czb zb VSS {cwire*0.2f*6}
Ca a VSS {cwire*0.2f*3}
Cb b VSS {cwire*0.2f*3}
.ends lvlup
