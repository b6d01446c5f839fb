snm: hold static noise margin of one bitcell, butterfly in rotated axes from two DC sweeps
.include $ROOT/cells/bitcell.spice

* Method. The butterfly is taken on one instance of the cell, so that every sample's mismatch
* stays on the cell's own devices and both curves come from the same draw. Its loop is never
* cut. Instead each sweep forces one storage node through a probe while the other node follows
* its inverter:
*   curve A: q is held at qb - c, and qb settles where the inverter MPQB/MNQB puts it
*   curve B: qb is held at q + c, and q settles where the inverter MPQ/MNQ puts it
* c is swept from -VDD to VDD, so both curves are found on the same 45 degree lines
* qb - q = c. The largest square between the curves has its diagonal on one of those lines, and
* its side is the difference of q between the curves there: d(c) = qA(c) - qB(c). d is positive
* in the lobe of the stored 0 (q low) and negative in that of the stored 1, so the margin is the
* smaller of max(d) and max(-d). A lost lobe (a monostable sample) shows as a margin near zero.
* Checked once against the classic pair of sweeps (q forced, then qb forced) with the largest
* square found by search over the two curves: the same figures to 0.01 mV, nominal and under
* mismatch.
* Each probe is a VCVS behind a resistor that alter switches between 1 ohm (forcing) and
* 1e15 ohm (open, 0.6 fA at VDD, far below the cell's leakage); the forced node's other load,
* the opposite inverter and the access device, is then supplied by the probe.

* hold: wordlines low, write bitlines at VDD, RBL precharged, RVDD awake
.csparam vddc={vdd}
VVDD vdd 0 {vdd}
VWWL wwl 0 0
VRWL rwl 0 0
VWBL wbl 0 {vdd}
VWBLB wblb 0 {vdd}
VRBL rbl 0 {vdd}
VRVDD rvdd 0 {vdd}
XC wwl rwl wbl wblb rbl rvdd vdd 0 bitcell

* probes; c is the swept offset qb - q
VC c 0 0
ECN cn 0 c 0 -1
EA fa 0 xc.qb c 1
RA fa xc.q 1e15
EB fb 0 xc.q cn 1
RB fb xc.qb 1e15

.control
let cmin = -vddc
let cmax = vddc
let cstep = vddc/1000

* curve A
alter ra = 1
alter rb = 1e15
dc vc $&cmin $&cmax $&cstep
let qa = v(xc.q)

* curve B
alter ra = 1e15
alter rb = 1
dc vc $&cmin $&cmax $&cstep
let qb = v(xc.q)

let d = dc1.qa - qb
let snm0_mv = vecmax(d)*1000
let snm1_mv = vecmax(-d)*1000
let snm_mv = (snm0_mv + snm1_mv - abs(snm0_mv - snm1_mv))/2
print snm0_mv snm1_mv snm_mv
.endc
.end
