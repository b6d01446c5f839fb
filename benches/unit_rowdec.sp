unit_rowdec: decoder delay through four address changes, and leakage
.include $ROOT/cells/rowdec.spice
.include $ROOT/cells/wldrv.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* drivers of our own on VDD, as the input latches' outputs
.subckt benchinv A Y VDD VSS wp=0.42 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends benchinv

.csparam vddc={vdd}
VVDD vdd 0 {vdd}
VDUT vdut 0 {vdd}

* addresses 0, 15 at 0.5 us, 0 at 3.5 us, 5 at 6.5 us, 10 at 9.5 us (sources drive inverters)
VA0 s_a0 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0 3.5u 0 3.501u {vdd} 6.5u {vdd} 6.501u 0 9.5u 0 9.501u {vdd})
XIA0 s_a0 a0 vdd 0 benchinv
VA1 s_a1 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0 3.5u 0 3.501u {vdd} 9.5u {vdd} 9.501u 0)
XIA1 s_a1 a1 vdd 0 benchinv
VA2 s_a2 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0 3.5u 0 3.501u {vdd} 6.5u {vdd} 6.501u 0 9.5u 0 9.501u {vdd})
XIA2 s_a2 a2 vdd 0 benchinv
VA3 s_a3 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0 3.5u 0 3.501u {vdd} 9.5u {vdd} 9.501u 0)
XIA3 s_a3 a3 vdd 0 benchinv

XDUT a3 a2 a1 a0 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdut 0 rowdec
* each select drives its row driver's two NAND2 inputs
XWL0 sel0 0 0 rwl0 wwl0 0 vdd 0 wldrv
XWL1 sel1 0 0 rwl1 wwl1 0 vdd 0 wldrv
XWL2 sel2 0 0 rwl2 wwl2 0 vdd 0 wldrv
XWL3 sel3 0 0 rwl3 wwl3 0 vdd 0 wldrv
XWL4 sel4 0 0 rwl4 wwl4 0 vdd 0 wldrv
XWL5 sel5 0 0 rwl5 wwl5 0 vdd 0 wldrv
XWL6 sel6 0 0 rwl6 wwl6 0 vdd 0 wldrv
XWL7 sel7 0 0 rwl7 wwl7 0 vdd 0 wldrv
XWL8 sel8 0 0 rwl8 wwl8 0 vdd 0 wldrv
XWL9 sel9 0 0 rwl9 wwl9 0 vdd 0 wldrv
XWL10 sel10 0 0 rwl10 wwl10 0 vdd 0 wldrv
XWL11 sel11 0 0 rwl11 wwl11 0 vdd 0 wldrv
XWL12 sel12 0 0 rwl12 wwl12 0 vdd 0 wldrv
XWL13 sel13 0 0 rwl13 wwl13 0 vdd 0 wldrv
XWL14 sel14 0 0 rwl14 wwl14 0 vdd 0 wldrv
XWL15 sel15 0 0 rwl15 wwl15 0 vdd 0 wldrv

.save v(a0) v(sel0) v(sel5) v(sel10) v(sel15) i(vdut)

.control
tran 1n 12.5u
let half = 0.5*vddc
meas tran t_a1 when v(a0)=$&half rise=1
meas tran t_r1 when v(sel15)=$&half rise=1
meas tran t_f1 when v(sel0)=$&half fall=1
meas tran t_a2 when v(a0)=$&half fall=1
meas tran t_r2 when v(sel0)=$&half rise=1
meas tran t_f2 when v(sel15)=$&half fall=1
meas tran t_a3 when v(a0)=$&half rise=2
meas tran t_r3 when v(sel5)=$&half rise=1
meas tran t_f3 when v(sel0)=$&half fall=2
meas tran t_a4 when v(a0)=$&half fall=2
meas tran t_r4 when v(sel10)=$&half rise=1
meas tran t_f4 when v(sel5)=$&half fall=1
meas tran i_15 avg i(vdut) from=2.5u to=3.4u
meas tran i_10 avg i(vdut) from=12u to=12.45u
let r1 = t_r1 - t_a1
let r2 = t_r2 - t_a2
let r3 = t_r3 - t_a3
let r4 = t_r4 - t_a4
let f1 = t_f1 - t_a1
let f2 = t_f2 - t_a2
let f3 = t_f3 - t_a3
let f4 = t_f4 - t_a4
* max(x, y) as (x + y + abs(x - y))/2, since ngspice's max() takes one vector
let r12 = (r1 + r2 + abs(r1 - r2))/2
let r34 = (r3 + r4 + abs(r3 - r4))/2
let f12 = (f1 + f2 + abs(f1 - f2))/2
let f34 = (f3 + f4 + abs(f3 - f4))/2
let sel_rise_ns = (r12 + r34 + abs(r12 - r34))/2*1e9
let sel_fall_ns = (f12 + f34 + abs(f12 - f34))/2*1e9
let leak_na_15 = -i_15*1e9
let leak_na_10 = -i_10*1e9
print sel_rise_ns sel_fall_ns leak_na_15 leak_na_10
.endc
.end
