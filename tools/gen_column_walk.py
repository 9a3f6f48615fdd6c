#!/usr/bin/env python3
"""Writes the column walk benches: the controller selects, kills and un-kills pixels up the column."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_bench_env import PIXELS
from gen_chain_bench import edges, pwl, words
from gen_whole_serial import (APPLY_TO_UPDATE, HEADER_CONFIG, PERIOD, SCK_PERIOD, SLOAD_TO_APPLY,
                              hold_select)

ROOT = Path(__file__).resolve().parent.parent
HEADER_KILL = 0x3A
CLK_NS = round(PERIOD * 1e9)
SCK_NS = round(SCK_PERIOD * 1e9)
EDGE_NS = 1.0

# code 8 in high gain, trim 16, 0.6 us pulses
CODE, GAIN, TRIM, WIDTH = 8, 1, 16, 30

# The full walk starts with VDD ramping while the controller is held in reset, and the
# periphery starts up before the first frame (2.8 us to 1 % after a 1 us ramp). The short one
# starts from the operating point with VDD up and the controller in reset.
RAMP_NS = 1000
RESET_END_NS = {"full": 3000, "short": 200}
# after each pulse, before the next frame, and after the last one
SETTLE_NS = 1000
TAIL_NS = 300
TRIGGER_AFTER_SLOAD_NS = 200

COMPLETE = {"first": 1, "middle": PIXELS // 2, "last": PIXELS}

# steps: name, frame, pixel selected after its strobe (1 is nearest the periphery)
STEPS = {
    "full": [("first", ("config", 0), 1),
             ("middle", ("config", PIXELS // 2 - 1), PIXELS // 2),
             ("last", ("config", PIXELS - 1), PIXELS),
             ("killed", ("kill", 1 << (PIXELS - 1)), None),
             ("unkilled", ("kill", 0), PIXELS)],
    "short": [("last", ("config", PIXELS - 1), PIXELS)],
}


def frame_bits(kind, value):
    if kind == "config":
        word = (HEADER_CONFIG << 30) | (CODE << 22) | (GAIN << 21) | (TRIM << 16) | (WIDTH << 6) | value
        count = 38
    else:
        word = (HEADER_KILL << PIXELS) | value
        count = 8 + PIXELS
    return [(word >> i) & 1 for i in range(count - 1, -1, -1)]


def schedule(steps, hold, start):
    """Serial port levels and the expected controller events of every step, in ns."""
    sck, sdi, sload, trig = [], [], [], []
    events = []
    for name, (kind, value), selected in steps:
        bits = frame_bits(kind, value)
        for index, bit in enumerate(bits):
            bit_start = start + index * SCK_NS
            sdi.append((bit_start, bit))
            sck += [(bit_start + SCK_NS // 2, 1), (bit_start + SCK_NS, 0)]
        sload_rise = start + len(bits) * SCK_NS + SCK_NS // 2
        sload += [(sload_rise, 1), (sload_rise + SCK_NS, 0)]
        trigger = sload_rise + TRIGGER_AFTER_SLOAD_NS
        trig += [(trigger, 1), (trigger + 100, 0)]
        update = sload_rise + round((SLOAD_TO_APPLY + APPLY_TO_UPDATE) * 1e9)
        ready = update + (hold + 1) * CLK_NS
        following = ready + WIDTH * CLK_NS + SETTLE_NS
        events.append({"name": name, "selected": selected, "sload": sload_rise,
                       "update": update, "ready": ready, "end": following})
        start = following
    events[-1]["end"] = events[-1]["ready"] + WIDTH * CLK_NS + TAIL_NS
    return sck, sdi, sload, trig, events


def control(events, stop, early):
    complete = list(COMPLETE)
    idle = [k for k in range(1, PIXELS + 1) if k not in COMPLETE.values()]
    sel_nodes = {k: f"sel_{k}" for k in idle}
    sel_nodes.update({k: f"xpixel_{name}.sel" for name, k in COMPLETE.items()})
    saves = [f"i(vfe_{name})" for name in complete] + ["v(inj)", "v(supd)"]
    saves += [f"v({sel_nodes[k]})" for k in range(1, PIXELS + 1)]
    out = [".control", "set num_threads=1",
           "* XSPICE devices would drop trtol to 1; keep the default 7 of the benches without them",
           "set xtrtol=7"]
    for start in range(0, len(saves), 10):
        out.append("save " + " ".join(saves[start:start + 10]))
    out += [f"tran 1n {stop}n 0 5n",
            "* the datasheet's plot: each complete pixel's front-end current and SEL, INJ and SUPD",
            "wrdata walk_waves.txt " + " ".join(f"i(vfe_{name})" for name in complete)
            + " " + " ".join(f"v({sel_nodes[k]})" for k in COMPLETE.values()) + " v(inj) v(supd)",
            ""]

    first_update = events[0]["update"]
    out += [
        "* every SEL from the start to the first strobe",
        "let powerup_high = 0",
        "let powerup_max = 0",
        f"foreach node {' '.join(sel_nodes[k] for k in range(1, PIXELS + 1))}",
        "  let level = 10",
        f"  meas tran level max v($node) from=0 to={first_update - 100}n",
        "  let powerup_high = powerup_high + (level gt half)",
        "  if level gt powerup_max",
        "    let powerup_max = level",
        "  end",
        "end",
        f'echo "{early}_sel_high = $&powerup_high"',
        f'echo "{early}_sel_max_v = $&powerup_max"',
        "",
        "* every idle pixel's SEL over the whole walk, in which no idle pixel is selected",
        "let idle_max = 0",
        f"foreach k {words(idle)}",
        "  let level = 10",
        f"  meas tran level max v(sel_$k) from=0 to={stop}n",
        "  if level gt idle_max",
        "    let idle_max = level",
        "  end",
        "end",
        'echo "idle_sel_max_v = $&idle_max"',
        "",
        "* In each step SUPD rises, then INJ rises and falls, and INJ stays low everywhere else.",
        "* A missing edge keeps its preset and counts.",
        "let misplaced = 0",
        "let low = 0.2 * half",
        "let high = 1.8 * half",
        "let quiet_from = 0",
    ]
    for index, event in enumerate(events):
        out += [
            f"* {event['name']}",
            "let strobe = -1",
            "let inj_rise = -1",
            "let inj_fall = -1",
            f"meas tran strobe when v(supd)=half rise=1 from={event['sload']}n to={event['update'] + 200}n",
            f"meas tran inj_rise when v(inj)=half rise=1 from={event['update']}n to={event['end']}n",
            f"meas tran inj_fall when v(inj)=half fall=1 from={event['update']}n to={event['end']}n",
            "let misplaced = misplaced + (strobe lt 0) + (inj_rise lt strobe) + (inj_fall lt inj_rise)",
            "let quiet_to = inj_rise - 10n",
            "let stray = 10",
            "meas tran stray max v(inj) from=$&quiet_from to=$&quiet_to",
            "let misplaced = misplaced + (stray gt low)",
            "let quiet_from = inj_fall + 10n",
            f"let rise_{index} = inj_rise",
            f"let fall_{index} = inj_fall",
        ]
    out += [
        "let stray = 10",
        f"meas tran stray max v(inj) from=$&quiet_from to={stop}n",
        "let misplaced = misplaced + (stray gt low)",
        'echo "misplaced_events = $&misplaced"',
        "",
        "* SEL of every pixel from each strobe to the next, within 10 % of VDD of its rail",
        "let wrong = 0",
    ]
    for index, event in enumerate(events):
        until = events[index + 1]["update"] - 100 if index + 1 < len(events) else stop
        selected = event["selected"]
        out += [
            f"* {event['name']}: pixel {selected if selected else 'none'} selected",
            f"foreach node {' '.join(sel_nodes[k] for k in range(1, PIXELS + 1) if k != selected)}",
            "  let level = 10",
            f"  meas tran level max v($node) from={event['update'] + 50}n to={until}n",
            "  let wrong = wrong + (level gt low)",
            "end",
        ]
        if selected:
            out += [
                "let level = 0",
                f"meas tran level min v({sel_nodes[selected]}) from={event['update'] + 50}n to={until}n",
                "let wrong = wrong + (level lt high)",
            ]
    out += [
        'echo "wrong_selections = $&wrong"',
        "",
        "* Charge into each complete pixel's front end over each pulse, from 10 ns before INJ's rise",
        "* to 150 ns after its fall, less the idle current over the 300 ns before. A misplaced",
        "* event fails every charge row.",
        "let unselected = 0",
    ]
    for index, event in enumerate(events):
        for name in complete:
            figure = f"q_{event['name']}_{name}_fc"
            chosen = event["selected"] == COMPLETE[name]
            out += [
                f"let from = rise_{index} - 310n",
                f"let to = rise_{index} - 10n",
                "let idle = 1",
                f"meas tran idle avg i(vfe_{name}) from=$&from to=$&to",
                f"let from = rise_{index} - 10n",
                f"let to = fall_{index} + 150n",
                "let total = 1",
                f"meas tran total integ i(vfe_{name}) from=$&from to=$&to",
                "let charge = (total - idle * (to - from)) * 1e15 + 1000 * (misplaced gt 0)",
                f'echo "{figure} = $&charge"',
            ]
            if not chosen:
                out += [
                    "if abs(charge) gt abs(unselected)",
                    "  let unselected = charge",
                    "end",
                ]
            if event["name"] == "killed" and name == "last":
                out.append('echo "killed_charge_fc = $&charge"')
    out += [
        'echo "unselected_charge_fc = $&unselected"',
        ".endc",
    ]
    return out


def deck(kind, hold):
    steps = STEPS[kind]
    reset_end = RESET_END_NS[kind]
    sck, sdi, sload, trig, events = schedule(steps, hold, reset_end + 100)
    stop = events[-1]["end"]
    walk = ", ".join(f"{name} ({'pixel ' + str(selected) if selected else 'none'})"
                     for name, _, selected in steps)
    title = ("HOLSI column walk: the controller selects pixels up the column, kills and un-kills one"
             if kind == "full" else "HOLSI column walk, short: the controller selects the last pixel")
    ramp = f"pwl(0 0 {RAMP_NS}n {{vdd}})" if kind == "full" else "{vdd}"
    out = [
        title,
        f"* generated by tools/gen_column_walk.py with HOLD_SELECT = {hold} from rtl/holsi_ctrl.sv, do not edit",
        f"* steps: {walk}",
        "* Each step sends a frame and a trigger at once. The controller shifts the new pattern, strobes",
        "* it, waits out its select hold-off and then gives one 0.6 us pulse at code 8, high gain.",
        "",
        ".include $ROOT/spice/periphery.spice",
        ".include $ROOT/spice/dac_array.spice",
        ".include $ROOT/spice/pix_select.spice",
        ".include $ROOT/spice/pixel.spice",
        ".include $ROOT/benches/lib/fe_cascode.spice",
        ".include $ROOT/benches/lib/pixel_idle.spice",
        ".include $ROOT/benches/lib/column_walk.inc",
        ".include $ROOT/benches/lib/loop_closed.inc",
        ".csparam half={vdd / 2}",
        ".option klu",
        "",
        "* supplies" + (": VDD ramps up while the controller is held in reset" if kind == "full" else ""),
        f"vsupply vdd_clean 0 {ramp}",
        ".include $ROOT/benches/lib/vdd_noise.inc",
        ".include $ROOT/benches/lib/supplies.inc",
        "",
        f"* code {CODE}, high gain and trim {TRIM} from the bench's sources through 1 kohm"
        + (", high inputs ramping with VDD" if kind == "full" else ""),
    ]
    inputs = [(f"code{k}", (CODE >> k) & 1) for k in range(8)] + [("gain", GAIN)]
    inputs += [(f"trim{k}", (TRIM >> k) & 1) for k in range(5)]
    for name, level in inputs:
        out.append(f"v{name} {name}_drive 0 {ramp if level else 0}")
        out.append(f"r{name} {name}_drive {name} 1k")
    out += ["", "* serial port and trigger"]
    out += pwl("rst_n", "rst_n_drive", [(0, 0), (reset_end, 0), (reset_end + EDGE_NS, 1)])
    out += pwl("sck", "sck_drive", edges(sck, EDGE_NS))
    out += pwl("sdi", "sdi_drive", edges(sdi, EDGE_NS))
    out += pwl("sload", "sload_drive", edges(sload, EDGE_NS))
    out += pwl("trig", "trig_drive", edges(trig, EDGE_NS))
    out += [
        "",
        "* controller, co-simulated from rtl/holsi_ctrl.sv in Icarus (make ctrl-cosim)",
        "aclock 0 clk clock",
        ".model clock d_osc cntl_array=[-1 1] freq_array=[50meg 50meg] duty_cycle=0.5 init_phase=180",
        "+ rise_delay=1p fall_delay=1p",
        "abridge_in [rst_n_drive sck_drive sdi_drive sload_drive trig_drive] [rst_n sck sdi sload trig] to_logic",
        ".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        "acontroller [clk rst_n sck sdi sload trig] [inj_logic sclk_logic sdata_logic supd_logic srst_n_logic] controller",
        "* Outputs leave 6 ns after their clock edge, longer than the 5 ns step limit, so that",
        "* d_cosim never has to go back in time.",
        '.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/holsi_ctrl_whole.vvp"]',
        "+ delay=6n",
        "abridge_out [inj_logic sclk_logic sdata_logic supd_logic srst_n_logic]",
        "+ [inj_cell sclk_cell sdata_cell supd_cell srst_n_cell] to_cell",
        ".model to_cell dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n",
        "",
        "* output cells on the macro supply at the column's foot: INJ as in the whole bench, the",
        "* chain's lines as in the chain bench",
        "xinj_out inj_cell 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2",
        "xsclk_out sclk_cell 0 0 vdd vdd sclk sky130_fd_sc_hd__clkbuf_16",
        "xsupd_out supd_cell 0 0 vdd vdd supd sky130_fd_sc_hd__clkbuf_16",
        "xsrst_n_out srst_n_cell 0 0 vdd vdd srst_n sky130_fd_sc_hd__clkbuf_16",
        "xsdata_out sdata_cell 0 0 vdd vdd sdata sky130_fd_sc_hd__buf_2",
        "",
    ]
    out += control(events, stop, "powerup" if kind == "full" else "reset") + [".end", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(ROOT / "rtl/holsi_ctrl.sv"))
    args = parser.parse_args()
    hold = hold_select(Path(args.rtl))
    (ROOT / "benches" / "column_walk.sp").write_text(deck("full", hold))
    (ROOT / "benches" / "column_walk_short.sp").write_text(deck("short", hold))


if __name__ == "__main__":
    main()
