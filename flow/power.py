#!/usr/bin/env python3
"""Mean power of the routed holsi_ctrl, added to the analog blocks' from the power deck."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PULSES = 20


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.stderr.write(Path(log).read_text()[-3000:])
        fail(f"{command[0]} exited with {done.returncode} (log {log})")
    return Path(log).read_text()


def figure(text, name, where):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
    if len(found) != 1:
        fail(f"expected one '{name} = ' line in {where}, found {len(found)}")
    return float(found[0])


def routed(flow):
    results = flow / "results/sky130hd/holsi_ctrl/base"
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            fail(f"missing {results / name}")
    return results


def simulate(results, work, idle):
    """Gate-level run of the routed netlist; returns the VCD of the window."""
    tag = "idle" if idle else "pulsing"
    vvp = work / "power_tb.vvp"
    if not vvp.is_file():
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(vvp),
             str(ROOT / "flow/power_tb.sv"), str(results / "6_final.v"),
             str(KIT / "verilog/primitives.v"), str(KIT / "verilog/sky130_fd_sc_hd.v")],
            work / "iverilog.log", work)
    vcd = work / f"{tag}.vcd"
    arguments = [f"+dump={vcd.name}", f"+pulses={PULSES}"] + (["+idle"] if idle else [])
    text = run(["vvp", "-n", str(vvp)] + arguments, work / f"{tag}_sim.log", work)
    expected = 0 if idle else PULSES
    if figure(text, "injections", f"{tag}_sim.log") != expected:
        fail(f"the {tag} run gave {figure(text, 'injections', tag)} pulses, not {expected}")
    if not vcd.is_file():
        fail(f"no {vcd}")
    return vcd


def report_power(results, vcd, work):
    """Total power in mW at the tt library, with the SPEF and the VCD's activity on every pin."""
    script = work / f"{vcd.stem}_power.tcl"
    script.write_text(
        f"read_liberty {LIBERTY}\n"
        f"read_verilog {results / '6_final.v'}\n"
        "link_design holsi_ctrl\n"
        f"read_spef {results / '6_final.spef'}\n"
        f"read_sdc {results / '6_final.sdc'}\n"
        "set_propagated_clock [all_clocks]\n"
        f"read_vcd -scope power_tb/dut {vcd}\n"
        "report_activity_annotation\n"
        "report_power -digits 5\n"
    )
    text = run(["sta", "-no_init", "-exit", str(script)], work / f"{vcd.stem}_power.log", work)
    unannotated = re.search(r"^unannotated\s+(\d+)", text, re.M)
    if not unannotated:
        fail(f"no annotation summary in {vcd.stem}_power.log")
    if int(unannotated.group(1)) != 0:
        fail(f"{unannotated.group(1)} pins without activity from {vcd.name}")
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+([0-9.eE+-]+)", text, re.M)
    if not total:
        fail(f"no total in {vcd.stem}_power.log")
    return float(total.group(1)) * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--flow", type=Path, help="a routed flow folder; default: run the flow")
    parser.add_argument("--analog-mw", type=float, help="default: analog_mw from the deck's run.log")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/power")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    analog = args.analog_mw
    if analog is None:
        log = work / "run.log"
        if not log.is_file():
            fail(f"missing {log}")
        analog = figure(log.read_text(), "analog_mw", log)

    flow = args.flow
    if flow is None:
        flow = work / "flow"
        environment = dict(os.environ, SIGNOFF_DIR=str(flow))
        with open(work / "flow_run.log", "w") as out:
            done = subprocess.run(["bash", str(ROOT / "flow/run.sh")], env=environment,
                                  stdout=out, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            fail(f"the flow failed (log {work / 'flow_run.log'})")
    results = routed(flow.resolve())

    controller = report_power(results, simulate(results, work, idle=False), work)
    idle = report_power(results, simulate(results, work, idle=True), work)

    print(f"controller_mw = {controller:.4f}")
    print(f"controller_idle_mw = {idle:.4f}")
    print(f"p_mw = {analog + controller:.4f}")


if __name__ == "__main__":
    main()
