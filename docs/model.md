# Real-number model of the core

model/sram_model.sv is a SystemVerilog model of the core with the ports of the controller's
behavioural core (tests/rtl/core_model.sv), so rtl/sram_ctrl.sv runs on it in Icarus
(`iverilog -g2012`). Its header gives its equations: SENSE comes when the timing line has
fallen from VDD to its detector's trip under the line's current; by then each data bitline has
fallen under its cell's read current, or only under the ports' leakage for a zero, against its
capacitance; VGND has fallen under the trim replica's current for the code, loaded by every
stage-1 output that reads a zero; a bit reads 1 when its bitline is below the buffer's trip at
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

From `signoff sim signoff/sram.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_cold`,
schematic blocks with the drawn column extracted. Access in ns, rise (a read of 1) and fall
(a read of 0); swing in % of VDD at SENSE.

| Corner | Slice rise | Slice fall | Model rise | Model fall | Error % | Swing | Window (codes) | 128 cells: swing, access, window |
|---|---|---|---|---|---|---|---|---|
| tt | 131.0 | 140.5 | 121.6 | 131.5 | 7.2 | 55.2 | 7 (1 to 7) | 49.7, 192, 0 |
| ss_cold | 1071.5 | 1123.1 | 1011.6 | 1081.6 | 5.6 | 60.7 | 7 (1 to 7) | 53.3, 1611, 7 |
| ff_hot | 44.6 | 44.6 | 39.5 | 43.5 | 11.4 | 67.1 | 7 (1 to 7) | 52.2, 57, 7 |
| sf_cold | 959.7 | 1251.7 | 936.6 | 1206.5 | 3.6 | 100.0 | 7 (1 to 7) | 91.6, 1271, 7 |
| fs_cold | 1096.0 | 990.5 | 1074.5 | 960.1 | 3.1 | 62.6 | 6 (2 to 7) | 59.0, 1948, 7 |

The model is fast at every corner: its timing line, from the DC current against the ramp
capacitance, falls 10 to 15% sooner than on the blocks (docs/failures.md entry 40). Its trim
window is wider than the window bench's 4 or 5 codes, since its trip is the read buffer's DC
transfer (entry 43, signoff/pending model_trip). With 128 cells the timing line grows with the
bitline, so the swing stays near the macro's while access grows with the bitline. At tt a one's
bitline then ends at 0.30 V, just above the buffer's trip of 0.295 V with VGND at ground, where
the longer evaluation takes VGND at every code from 1, and code 0 fails the zeros: no code reads
both ways there.

The planted fault tests/faults/tdd_load.patch (0.15 pF on the SENSE detector's node, which the
timing-line equation does not see) takes model_agreement to 26.0% at tt, 27.1% at ss_cold and
18.1% at ff_hot (9.4 at sf_cold, 11.2 at fs_cold): slice 181 and 191 ns against the model's 134
and 144 ns at tt. At 0.5 pF it gave 41% at tt, but the slice's read at ss_cold no longer ended
within the half period, so the bench stopped there. Both are development runs with the patch
applied to a copy of the project.
