"""Stimulus for decks that run cells/core.spice without the controller.

A sequence is a list of cycles; each cycle is a dict with any of a (0..15), we, re, d (16-bit),
trim (0..7) and sleep. Inputs change at the CLK fall before the cycle's rise, as the controller
launches them, so they are stable through the whole access. Every input is a PWL source with
2 ns edges into a kit buffer on VDDD, whose output drives the core; every Q leaves through a kit
buffer loaded by a kit inverter, as the user's port does in the macro bench.

core_deck() returns the text of a deck; the caller adds analyses in .control.
"""

PERIOD_NS = 4000.0
RAMP_NS = 2000.0
EDGE_NS = 2.0
LEAVES = ["bitcell", "readbuf", "offcells", "replica", "rowdec", "wldrv", "dummyrow", "wdrv",
          "inlatch", "timing", "rvdd", "lvlup"]


def cycle_rise_ns(k, period_ns=PERIOD_NS, ramp_ns=RAMP_NS):
    """CLK rise of cycle k (k = 0 is the first cycle after the supplies are up)."""
    return ramp_ns + period_ns * (k + 1)


def _pwl(levels, period_ns, vname, ramp_ns):
    """levels[k] is the input's value (0 or 1) during cycle k; it changes half a period before
    the cycle's rise. Returns a PWL in ns with the level in units of {vname}."""
    pts = [(0.0, levels[0] if levels else 0)]
    prev = pts[0][1]
    for k, lv in enumerate(levels):
        if lv != prev:
            t = cycle_rise_ns(k, period_ns, ramp_ns) - period_ns / 2
            pts.append((t, prev))
            pts.append((t + EDGE_NS, lv))
            prev = lv
    body = " ".join(f"{t:.1f}n {{{vname}*{v}}}" for t, v in pts)
    return f"PWL({body})"


def _clock(ncycles, period_ns, ramp_ns):
    pts = ["0 0"]
    for k in range(ncycles):
        r = cycle_rise_ns(k, period_ns, ramp_ns)
        f = r + period_ns / 2
        pts.append(f"{r:.1f}n 0 {r + EDGE_NS:.1f}n {{vddd}} {f:.1f}n {{vddd}} {f + EDGE_NS:.1f}n 0")
    return "PWL(" + " ".join(pts) + ")"


def inputs(seq):
    """Per-input level lists over the cycles of seq."""
    n = len(seq)
    lv = {"SLEEP": [], "WE": [], "RE": []}
    for name in [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)] + \
            [f"TRIM{i}" for i in range(3)]:
        lv[name] = []
    a = d = trim = 0
    for cyc in seq:
        a = cyc.get("a", a)
        d = cyc.get("d", d)
        trim = cyc.get("trim", trim)
        lv["SLEEP"].append(1 if cyc.get("sleep") else 0)
        lv["WE"].append(1 if cyc.get("we") else 0)
        lv["RE"].append(1 if cyc.get("re") else 0)
        for i in range(4):
            lv[f"A{i}"].append((a >> i) & 1)
        for i in range(16):
            lv[f"D{i}"].append((d >> i) & 1)
        for i in range(3):
            lv[f"TRIM{i}"].append((trim >> i) & 1)
    assert all(len(v) == n for v in lv.values())
    return lv


def core_deck(title, seq, root="$ROOT", period_ns=PERIOD_NS, clock=True, extra="",
              includes=None, ramp=True):
    """includes: lines that bring in the leaf cells and the models (a command bench passes its
    $SIGNOFF_HEADER and $SIGNOFF_NETLIST); by default the leaf cells by $ROOT, which signoff
    replaces. ramp=False holds the supplies at their level from t = 0 (data by .ic) and puts
    the first CLK rise one period in."""
    lines = [title]
    if includes is None:
        for c in LEAVES:
            lines.append(f".include {root}/cells/{c}.spice")
    else:
        lines += includes
    lines.append(f".include {root}/cells/column.spice")
    lines.append(f".include {root}/cells/core.spice")
    lines.append(".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    lines.append("")
    lines.append(".csparam vddc={vdd}")
    lines.append(".csparam vdddc={vddd}")
    ramp_ns = RAMP_NS if ramp else 0.0
    if ramp:
        lines.append(f"VVDD vdd 0 PWL(0 0 {RAMP_NS:.0f}n {{vdd}})")
        lines.append(f"VVDDQ vdddq 0 PWL(0 0 {RAMP_NS:.0f}n {{vddd}})")
        lines.append(f"VVDDD vddd 0 PWL(0 0 {RAMP_NS:.0f}n {{vddd}})")
    else:
        lines.append("VVDD vdd 0 {vdd}")
        lines.append("VVDDQ vdddq 0 {vddd}")
        lines.append("VVDDD vddd 0 {vddd}")
    lines.append("* inputs: PWL sources with 2 ns edges into kit buffers on VDDD")
    if clock:
        lines.append(f"VS_CLK s_clk 0 {_clock(len(seq), period_ns, ramp_ns)}")
    else:
        lines.append("VS_CLK s_clk 0 0")
    lines.append("XB_CLK s_clk 0 0 vddd vddd p_clk sky130_fd_sc_hd__buf_2")
    for name, levels in inputs(seq).items():
        lines.append(f"VS_{name} s_{name} 0 {_pwl(levels, period_ns, 'vddd', ramp_ns)}")
        lines.append(f"XB_{name} s_{name} 0 0 vddd vddd p_{name} sky130_fd_sc_hd__buf_2")
    lines.append("XCORE p_clk p_SLEEP p_A0 p_A1 p_A2 p_A3 p_WE p_RE")
    lines.append("+ " + " ".join(f"p_D{i}" for i in range(16)))
    lines.append("+ p_TRIM0 p_TRIM1 p_TRIM2")
    lines.append("+ " + " ".join(f"ql{i}" for i in range(16)) + " vdd vdddq 0 core")
    lines.append("* Q port: kit buffer on each level shifter, loaded by a kit inverter")
    for i in range(16):
        lines.append(f"XBQ{i} ql{i} 0 0 vddd vddd uq{i} sky130_fd_sc_hd__buf_2")
        lines.append(f"XLQ{i} uq{i} 0 0 vddd vddd nq{i} sky130_fd_sc_hd__inv_1")
    lines.append(extra)
    return "\n".join(lines) + "\n"


def readback(acc, period_ns=PERIOD_NS, cols=16):
    """Deck lines that take Q at each read's CLK fall (50% of VDDD) and count the bits that
    differ from the expected word into error_count. acc lists (cycle, kind, row, word), kind "r"
    for a read. The caller's deck defines halfd."""
    lines = ["let error_count = 0"]
    for k, kind, row, word in acc:
        if kind != "r":
            continue
        lines.append(f"* cycle {k}: row {row}, 0x{word:04X}")
        lines.append(f"meas tran tqs{k} when v(p_clk)=$&halfd fall=1 "
                     f"td={cycle_rise_ns(k, period_ns):.0f}n")
        for i in range(cols):
            lines.append(f"meas tran q{k}_{i} find v(uq{i}) at=$&tqs{k}")
            lines.append(f"let error_count = error_count + abs((q{k}_{i} gt halfd) - "
                         f"{(word >> i) & 1})")
    return lines


def all_measured(names):
    """Deck lines that sum 0 times every measure into all_measured: a measure that fails leaves
    its name undefined, so every figure that adds all_measured is then undefined too and its
    print an error, in place of a figure built on the measures that did run."""
    lines = []
    chunks = [names[j:j + 8] for j in range(0, len(names), 8)]
    prev = "0"
    for j, chunk in enumerate(chunks):
        lines.append(f"let measured{j} = {prev} + 0*(" + " + ".join(chunk) + ")")
        prev = f"measured{j}"
    lines.append(f"let all_measured = {prev}")
    return lines


class Control:
    """The lines of a .control block, called once a line; it keeps the names of its measures
    in measured, for all_measured."""

    def __init__(self):
        self.lines = [".control"]
        self.measured = []

    def __call__(self, line):
        if line.startswith("meas "):
            self.measured.append(line.split()[2])
        self.lines.append(line)


def accesses(seq):
    """(cycle, 'w' or 'r', row, word) for each access; a read carries the word it must return."""
    out = []
    mem = {}
    a = 0
    d = 0
    for k, cyc in enumerate(seq):
        a = cyc.get("a", a)
        d = cyc.get("d", d)
        if cyc.get("we") and cyc.get("re"):
            raise ValueError(f"cycle {k}: write and read together")
        if (cyc.get("we") or cyc.get("re")) and cyc.get("sleep"):
            raise ValueError(f"cycle {k}: access while asleep")
        if cyc.get("we"):
            mem[a] = d
            out.append((k, "w", a, d))
        elif cyc.get("re"):
            if a not in mem:
                raise ValueError(f"cycle {k}: row {a} is read before it is written")
            out.append((k, "r", a, mem[a]))
    return out


def stop_ns(seq, period_ns=PERIOD_NS):
    """A quarter period past the last CLK fall, so the last precharge has started."""
    return cycle_rise_ns(len(seq) - 1, period_ns) + 0.75 * period_ns
