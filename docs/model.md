# Real-number model of the core

model/sram_model.sv is a SystemVerilog model of the core with the ports of the controller's
behavioural core (tests/rtl/core_model.sv), so rtl/sram_ctrl.sv runs on it in Icarus
(`iverilog -g2012`). Its header gives its equations: SENSE comes when the timing line has
fallen from VDD to its detector's trip under the line's current; by then each data bitline has
fallen under its cell's read current, or only under the ports' leakage for a zero, against its
capacitance; VGND has fallen under the trim replica's current for the code, loaded by every
stage-1 output that reads a zero, for as long as the cells (the trim replica hangs on the dummy
row's read wordline, which rises as a row's); a bit reads 1 when its bitline is below the buffer's trip at
that VGND. Read access is CLK to WLEN, plus WLEN to RWLD, the timing line and the detector, plus
the capture and the level shifter of the edge Q makes. q changes at CLK rise plus that access.

Its figures come from a parameter file (`+params=PATH`, lines `name value` in SI units, `#`
comments). A missing file, a missing, unknown or repeated name, or a value that is not a plain
number stops it with `$fatal`. `bitline_cells` is the number of cells on a bitline (16 in the
macro); `timing_cells` is the bitline length the timing line is drawn for, so a longer bitline
grows its timing line with it. model/params_tt.txt is the file the model bench wrote at tt.

## The model bench

`model` in signoff/sram.toml runs model/model_bench.py at each corner. Its block decks (DC
sweeps of the ports, the timing lines, the trim replica at each code and the read buffer's
transfer with VGND held; ramps for the capacitances; the read's control path on blocks; SENSE
to Q on the extracted column with the level shifter and its kit-cell load) give the parameter
file. The read slice of benches/slice_gen.py, one copy with each register holding the opposite
of what it reads, gives the transistors' access from CLK rise to each Q at 50% of VDDD. Icarus
then runs the model on the same read, over 15 words of fixed-seed random data and their
complements at every trim code, and with 128 cells on a bitline. A corner takes about 45 s on
two ngspice runs at a time.

## Figures

From the model bench in the clean-clone sign-off run of 55b74b0 (2026-12-23), schematic blocks
with the drawn column extracted. Access in ns, rise (a read of 1) and fall (a read of 0); swing
in % of VDD at SENSE. The capture and level shifter are measured on the stages deck, whose
SENSE comes from the timing block (docs/failures.md entry 55), so the row checks the model's
equations for the timing line, the bitlines, VGND and the trip.

| Corner | Slice rise | Slice fall | Model rise | Model fall | Error % | Swing | Window (codes) | 128 cells: swing, access, window |
|---|---|---|---|---|---|---|---|---|
| tt | 131.0 | 121.4 | 126.7 | 117.4 | 3.3 | 56.2 | 7 (1 to 7) | 50.4, 188, 0 |
| ss_cold | 1033.4 | 955.5 | 1004.7 | 926.5 | 3.0 | 60.3 | 7 (1 to 7) | 53.1, 1533, 7 |
| ff_hot | 44.3 | 41.2 | 43.9 | 40.9 | 1.0 | 65.9 | 7 (1 to 7) | 51.7, 57, 7 |
| sf_cold | 932.1 | 921.7 | 923.8 | 913.6 | 0.9 | 100.0 | 7 (1 to 7) | 88.7, 988, 7 |
| fs_cold | 1048.5 | 928.3 | 1040.3 | 910.4 | 1.9 | 62.5 | 6 (2 to 7) | 59.0, 1915, 7 |

The model is still fast at every corner, by 0.3 to 29 ns: its timing line, from the DC current against the ramp
capacitance, falls 10 to 15% sooner than on the blocks (docs/failures.md entry 40). Its trim
window is wider than the window bench's 4 or 5 codes, since its trip is the read buffer's DC
transfer (entry 43, signoff/pending model_trip). With 128 cells the timing line grows with the
bitline, so the swing stays near the macro's while access grows with the bitline. At tt a one's
bitline then ends at 0.30 V, just above the buffer's trip of 0.295 V with VGND at ground, where
the longer evaluation takes VGND at every code from 1, and code 0 fails the zeros: no code reads
both ways there.

The planted fault tests/faults/tdd_load.patch (0.15 pF on the SENSE detector's node, which the
timing-line equation does not see) takes model_agreement to 22.6% at tt on the present cells
(development run; the sign-off run's fault check caught it too). On the cells before entries
53 to 55 it gave 26.0% at tt, 27.1% at ss_cold and
18.1% at ff_hot (9.4 at sf_cold, 11.2 at fs_cold): slice 181 and 191 ns against the model's 134
and 144 ns at tt. At 0.5 pF it gave 41% at tt, but the slice's read at ss_cold no longer ended
within the half period, so the bench stopped there. Both are development runs with the patch
applied to a copy of the project.
