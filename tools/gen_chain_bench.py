#!/usr/bin/env python3
"""Writes the select chain benches: the 64 pixel select stages on the column's lines."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_bench_env import (FRONT_END_UA, GROUND_WIDTH_UM, LINE_CAP_FF_UM, LINE_WIDTH_UM, PIXELS,
                           SEGMENT_UM)

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# controller timing in ns: CLK period, SCLK two CLK periods, high for the second
CLK_NS = 20
SCLK_NS = 2 * CLK_NS
EDGE_NS = 0.1

# power-up: VDD ramp, then the controller's reset released, then the first shift
RAMP_START_NS = 100
RAMP_NS = 1000
RESET_RELEASE_NS = 2000
FIRST_SHIFT_NS = 2500
PATTERN_NS = 3000
TAIL_NS = 300

# The clock line carries 0.64 pF: 525 fF of wire and 64 dfxtp_1 clock pins. clkbuf_16 is the
# smallest kit buffer whose max_capacitance at ss, -40 C, 1.60 V (0.75 pF) covers it, and its edge
# there (1.3 ns into 0.64 pF) stays inside the flip-flop's 1.5 ns max_transition on CLK. buf_8
# gives 2.1 ns and clkbuf_8 stops at 0.43 pF. SUPD and SRST_N carry the same wire with the
# latch pins on a line of half the width, and take the same cell for edges inside the latch's
# own 1.5 ns. SDATA goes one pitch to the first flip-flop.
DRIVERS = {
    "sclk": "sky130_fd_sc_hd__clkbuf_16",
    "supd": "sky130_fd_sc_hd__clkbuf_16",
    "srst_n": "sky130_fd_sc_hd__clkbuf_16",
    "sdata": "sky130_fd_sc_hd__buf_2",
}

# SEL's load in the pixel: the mirror's select device, the pulser's gates and some wire
SEL_LOAD_FF = 60


def alternating(first):
    """Pattern with pixel 1 at first and every neighbour pair unequal; index 0 is pixel 1."""
    return [(first + k) % 2 for k in range(PIXELS)]


def one_hot(pixel):
    return [1 if k == pixel - 1 else 0 for k in range(PIXELS)]


# The margins are read at the last two SCLK edges of the alternating patterns, where every
# neighbour pair sees D change, rising at one and falling at the next. The full set adds the
# one-hots at both ends and the inverse, so that every D also changes the other way.
PATTERNS = {
    "full": [("one_hot_first", one_hot(1), False),
             ("alternating", alternating(1), True),
             ("one_hot_last", one_hot(PIXELS), False),
             ("alternating_inverse", alternating(0), True)],
    "short": [("alternating", alternating(1), True)],
}


def shift_contents(before, pattern):
    """Every stage's content after each SCLK edge of a shift, bit 64 first; None is unknown."""
    chain = list(before)
    states = []
    for bit in reversed(pattern):
        chain = [bit] + chain[:-1]
        states.append(list(chain))
    return states


def changing_inputs(before, after):
    """Stages whose D surely changes at an edge: D of stage k is Q of stage k - 1."""
    return [k + 2 for k in range(PIXELS - 1)
            if before[k] is not None and after[k] is not None and before[k] != after[k]]


def margin_stages(patterns):
    """For each pattern, the stages whose D changes at its last edge and at the edge before.

    The flip-flops have no reset, so the chain starts unknown.
    """
    chain = [None] * PIXELS
    stages = []
    for name, pattern, margins in patterns:
        states = shift_contents(chain, pattern)
        hold = changing_inputs(states[-2], states[-1])
        setup = changing_inputs(states[-3], states[-2])
        if margins and len(hold) < PIXELS - 2:
            sys.exit(f"error: pattern {name} changes too few D inputs at its last edge")
        stages.append((hold, setup))
        chain = states[-1]
        if chain != pattern:
            sys.exit(f"error: pattern {name} does not land whole")
    return stages


def pwl(name, node, points, high="{vdd}"):
    tokens = []
    for time, level in points:
        tokens.append(f"{time:.1f}n {high if level else 0}")
    lines, line = [], f"v{name} {node} 0 pwl("
    for token in tokens:
        if len(line) + len(token) > 95:
            lines.append(line)
            line = "+"
        line += token if line.endswith("(") else " " + token
    lines.append(line + ")")
    return lines


def edges(levels, edge=EDGE_NS):
    """PWL points from (time, level) steps, each step a ramp of edge ns."""
    points = [(0, 0)]
    for time, level in sorted(levels):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return points


def schedule(patterns):
    sclk, sdata, supd = [], [], []
    windows = []
    for index, (name, pattern, margins) in enumerate(patterns):
        start = FIRST_SHIFT_NS + index * PATTERN_NS
        for step, bit in enumerate(reversed(pattern)):
            sdata.append((start + step * SCLK_NS, bit))
            sclk.append((start + step * SCLK_NS + CLK_NS, 1))
            sclk.append((start + (step + 1) * SCLK_NS, 0))
        shifted = start + PIXELS * SCLK_NS
        sdata.append((shifted, 0))
        supd += [(shifted + CLK_NS, 1), (shifted + 2 * CLK_NS, 0)]
        windows.append({"name": name, "pattern": pattern, "margins": margins,
                        "last_clock": shifted - CLK_NS, "strobe": shifted + CLK_NS,
                        "strobe_end": shifted + 2 * CLK_NS})
    stop = windows[-1]["strobe_end"] + TAIL_NS
    for this, following in zip(windows, windows[1:] + [None]):
        this["until"] = following["strobe"] - 1 if following else stop
    return edges(sclk), edges(sdata), edges(supd), windows, stop


def netlist():
    segment_cap = LINE_CAP_FF_UM * SEGMENT_UM
    out = ["* column lines: m3 segments a pitch long, wire capacitance at each pixel; the kit cells",
           "* bring their own pin capacitance"]
    for line in ("sclk", "supd", "srst_n"):
        out += ["", f"* {line.upper()}"]
        for k in range(1, PIXELS + 1):
            before = line if k == 1 else f"{line}_{k - 1}"
            out.append(f"r{line}{k} {before} {line}_{k} sky130_fd_pr__res_generic_m3 "
                       f"w={LINE_WIDTH_UM[line]} l={SEGMENT_UM:.4f}")
            out.append(f"c{line}{k} {line}_{k} 0 {segment_cap:.2f}f")
    out += ["", "* SDATA, from the foot to the first D and from each Q to the next D"]
    for k in range(1, PIXELS + 1):
        before = "sdata" if k == 1 else f"q_{k - 1}"
        out.append(f"rsdata{k} {before} d_{k} sky130_fd_pr__res_generic_m3 "
                   f"w={LINE_WIDTH_UM['sdata']} l={SEGMENT_UM:.4f}")
        out.append(f"csdata{k} d_{k} 0 {segment_cap:.2f}f")
    out += ["", "* pixel ground, carrying every front end's current"]
    for k in range(1, PIXELS + 1):
        out.append(f"rgnd{k} gnd_{k - 1} gnd_{k} sky130_fd_pr__res_generic_m5 "
                   f"w={GROUND_WIDTH_UM} l={SEGMENT_UM:.4f}")
        out.append(f"ife{k} vddfe gnd_{k} {FRONT_END_UA}u")
    out += ["vgnd_foot gnd_0 0 0", "", "* select stages, each SEL with its load in the pixel"]
    for k in range(1, PIXELS + 1):
        out.append(f"xstage{k} sclk_{k} d_{k} supd_{k} srst_n_{k} vdd gnd_{k} q_{k} sel_{k} pix_select")
        out.append(f"csel{k} sel_{k} gnd_{k} {SEL_LOAD_FF}f")
    return out


def vector(name, values):
    out, line = [], f"compose {name} values"
    for value in values:
        token = f"{value:g}"
        if len(line) + len(token) > 95:
            out.append(line)
            line = "+"
        line += " " + token
    out.append(line)
    return out


def words(values):
    return " ".join(str(value) for value in values)


def control(windows, stages, stop):
    pixels = words(range(1, PIXELS + 1))
    saves = ([f"v(sel_{k})" for k in range(1, PIXELS + 1)] + [f"v(sclk_{k})" for k in range(1, PIXELS + 1)]
             + [f"v(d_{k})" for k in range(2, PIXELS + 1)] + ["v(sclk)", "v(supd_64)"])
    out = [".control", "set num_threads=1"]
    for start in range(0, len(saves), 12):
        out.append("save " + " ".join(saves[start:start + 12]))
    out += [f"tran 0.05n {stop}n 0 5n",
            "* the datasheet's plot: the lines at the foot and the top, the last stage's D, a few SELs",
            "wrdata chain_waves.txt v(sclk) v(sclk_64) v(d_64) v(supd_64) v(sel_1) v(sel_2) v(sel_63) v(sel_64)",
            ""]

    first_strobe = windows[0]["strobe"]
    out += [
        "* power-up: every SEL from the start of the ramp to the first strobe",
        "let powerup_high = 0",
        "let powerup_max = 0",
        f"foreach k {pixels}",
        "  let level = 10",
        f"  meas tran level max v(sel_$k) from=0 to={first_strobe}n",
        "  let powerup_high = powerup_high + (level gt half)",
        "  if level gt powerup_max",
        "    let powerup_max = level",
        "    set worst = $k",
        "  end",
        "end",
        "let powerup_at = -1",
        f"meas tran powerup_at max_at v(sel_$worst) from=0 to={first_strobe}n",
        "let powerup_at_us = powerup_at * 1e6",
        'echo "powerup_sel_high = $&powerup_high"',
        'echo "powerup_sel_max_v = $&powerup_max"',
        'echo "powerup_sel_max_at_us = $&powerup_at_us"',
        "",
        "* SEL after each strobe, through the next shift up to the next strobe, within 10 % of VDD",
        "* of its rail. A level reads as wrong until its meas succeeds.",
        "let low = 0.2 * half",
        "let high = 1.8 * half",
        "let errors = 0",
    ]
    for window in windows:
        out += [f"* {window['name'].replace('_', ' ')}"]
        out += vector("expected", window["pattern"])
        out += [
            "let index = 0",
            f"foreach k {pixels}",
            "  if expected[index] gt 0",
            "    let level = 0",
            f"    meas tran level min v(sel_$k) from={window['strobe_end'] + 10}n to={window['until']}n",
            "    let errors = errors + (level lt high)",
            "  else",
            "    let level = 10",
            f"    meas tran level max v(sel_$k) from={window['strobe_end'] + 10}n to={window['until']}n",
            "    let errors = errors + (level gt low)",
            "  end",
            "  let index = index + 1",
            "end",
        ]

    out += [
        "",
        "* Setup and hold between neighbours, measured directly at the pins: hold from SCLK rising",
        "* at stage k to its D changing after that edge, setup from D changing after the edge",
        "* before. Only stages whose D must change there are listed, so a missing crossing is a",
        "* broken chain and counts as an error. Each time is taken as a difference by trig and targ,",
        "* because meas keeps an absolute time to 7 digits, 10 ps beyond 10 us.",
        "let setup_min = 1",
        "let hold_min = 1",
        "let skew_max = 0",
        "let arrival = vector(65)",
    ]
    for window, (hold, setup) in zip(windows, stages):
        if not window["margins"]:
            continue
        last = window["last_clock"]
        edge = f"td={last - 2}n rise=1"
        out += [
            f"* {window['name'].replace('_', ' ')}: last SCLK edge at {last} ns",
            f"foreach k {pixels}",
            "  let clock_at = -1",
            f"  meas tran clock_at trig v(sclk) val=$&half {edge} targ v(sclk_$k) val=$&half {edge}",
            "  let errors = errors + (clock_at lt 0)",
            "  let arrival[$k] = clock_at",
            "  if $k gt 1",
            "    let skew = clock_at - arrival[$k - 1]",
            "    if abs(skew) gt abs(skew_max)",
            "      let skew_max = skew",
            "    end",
            "  end",
            "end",
            f"foreach k {words(hold)}",
            "  let hold = -1",
            f"  meas tran hold trig v(sclk_$k) val=$&half {edge} targ v(d_$k) val=$&half td={last - 2}n cross=1",
            "  let errors = errors + (hold lt 0)",
            "  if hold lt hold_min",
            "    let hold_min = hold",
            "  end",
            "end",
            f"foreach k {words(setup)}",
            "  let setup = -1",
            f"  meas tran setup trig v(d_$k) val=$&half td={last - SCLK_NS - 2}n cross=1 targ v(sclk_$k) val=$&half {edge}",
            "  let errors = errors + (setup lt 0)",
            "  if setup lt setup_min",
            "    let setup_min = setup",
            "  end",
            "end",
        ]
    last = [w for w in windows if w["margins"]][-1]["last_clock"]
    strobe = windows[-1]["strobe"]
    out += [
        "let hold_ns = hold_min * 1e9",
        "let setup_ns = setup_min * 1e9",
        "let skew_ps = skew_max * 1e12",
        'echo "chain_errors = $&errors"',
        'echo "hold_min_ns = $&hold_ns"',
        'echo "setup_min_ns = $&setup_ns"',
        'echo "sclk_skew_neighbours_ps = $&skew_ps"',
        "",
        "* SCLK up the column and its rise at the top, last edge of the last alternating pattern",
        "let column = 0",
        "let rise = 0",
        f"meas tran column trig v(sclk) val=$&half td={last - 2}n rise=1 targ v(sclk_64) val=$&half td={last - 2}n rise=1",
        f"meas tran rise trig v(sclk_64) val=$&low td={last - 2}n rise=1 targ v(sclk_64) val=$&high td={last - 2}n rise=1",
        "let column_ps = column * 1e12",
        "let rise_ns = rise * 1e9",
        'echo "sclk_column_delay_ps = $&column_ps"',
        'echo "sclk_rise_top_ns = $&rise_ns"',
        "",
        "* SUPD's rise at the top of the column, last strobe",
        "let rise = 0",
        f"meas tran rise trig v(supd_64) val=$&low td={strobe - 2}n rise=1 targ v(supd_64) val=$&high td={strobe - 2}n rise=1",
        "let rise_ns = rise * 1e9",
        'echo "supd_rise_top_ns = $&rise_ns"',
        ".endc",
    ]
    return out


def deck(kind):
    patterns = PATTERNS[kind]
    stages = margin_stages(patterns)
    sclk, sdata, supd, windows, stop = schedule(patterns)
    names = ", ".join(name.replace("_", " ") for name, _, _ in patterns)
    title = "HOLSI select chain: 64 stages on the column lines from power-up" + (", short" if kind == "short" else "")
    out = [
        title,
        f"* generated by tools/gen_chain_bench.py, do not edit; patterns: {names}",
        "",
        ".include $ROOT/spice/pix_select.spice",
        ".csparam half={vdd / 2}",
        ".option klu",
        "",
        "* supplies: VDD ramps up while the controller holds its reset",
        f"vsupply vdd_clean 0 pwl(0 0 {RAMP_START_NS}n 0 {RAMP_START_NS + RAMP_NS}n {{vdd}})",
        ".include $ROOT/benches/lib/vdd_noise.inc",
        "vfe_supply vddfe 0 {vdd}",
        "",
        "* controller outputs at CLK period 20 ns, into the kit buffers at the foot",
    ]
    out += pwl("srst_n", "srst_n_drive", [(0, 0), (RESET_RELEASE_NS, 0), (RESET_RELEASE_NS + EDGE_NS, 1)])
    out += pwl("sclk", "sclk_drive", sclk)
    out += pwl("sdata", "sdata_drive", sdata)
    out += pwl("supd", "supd_drive", supd)
    out += [""]
    for line, cell in DRIVERS.items():
        out.append(f"x{line}_out {line}_drive 0 0 vdd vdd {line} {cell}")
    out += [""] + netlist() + [""] + control(windows, stages, stop) + [".end", ""]
    return "\n".join(out)


def main():
    (BENCHES / "chain.sp").write_text(deck("full"))
    (BENCHES / "chain_short.sp").write_text(deck("short"))


if __name__ == "__main__":
    main()
