"""Production trim of the HOLSI full-scale current, as run on a tester."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TRIM_CODES = 32
START_CODE = 16
TARGET_UA = 25.5
TRIM_TEMP = 27.0
TRIM_VDD = 1.8


class TrimError(RuntimeError):
    """The trim could not pick a code that meets the target."""


def trim_factor(code: int) -> float:
    return 0.845 + 0.01 * code


def search(measure, target: float = TARGET_UA, start: int = START_CODE, codes: int = TRIM_CODES):
    """Step TRIM one code at a time from start towards the target and keep the nearer side.

    measure(code) returns the full-scale current at that code. Returns (code, readings).
    A target beyond either end by more than half a step is refused rather than clamped.
    """
    if not 0 <= start < codes:
        raise TrimError(f"start code {start} is outside 0 .. {codes - 1}")
    readings = {}

    def read(code):
        if code not in readings:
            value = float(measure(code))
            if value != value:
                raise TrimError(f"code {code}: the measurement is not a number")
            readings[code] = value
        return readings[code]

    def check_rising(low, high):
        if read(high) <= read(low):
            raise TrimError(
                f"the current does not rise with TRIM ({read(low):.5g} at {low}, {read(high):.5g} at {high})"
            )

    code = start
    direction = 1 if read(code) < target else -1
    while True:
        following = code + direction
        if not 0 <= following < codes:
            previous = code - direction
            check_rising(min(code, previous), max(code, previous))
            step = abs(read(code) - read(previous))
            miss = read(code) - target
            if abs(miss) > step / 2:
                needed = -1 if direction < 0 else codes
                raise TrimError(
                    f"target {target:.4g} is out of the trim range: code {code} reads {read(code):.5g}, "
                    f"a miss of {miss:+.4g} against a step of {step:.4g}, so code {needed} would be needed"
                )
            return code, readings
        check_rising(min(code, following), max(code, following))
        if (read(following) - target) * direction >= 0:
            if abs(read(following) - target) < abs(read(code) - target):
                return following, readings
            return code, readings
        code = following


# Bench: the trim bench runs this on the corner's process at 27 C and 1.8 V, reading the
# dump pin, then holds the code and measures the injected current at the corner itself.

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"


def header_at(header: str, temp=None, vdd=None) -> str:
    lines = []
    for line in header.splitlines():
        if temp is not None and re.match(r"^\s*\.temp\b", line, re.I):
            line = f".temp {temp:g}"
        elif vdd is not None and re.match(r"^\s*\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(header: str, netlist: str, params: dict, workdir: Path, tag: str, overrides: dict = None) -> dict:
    body = DECK.read_text().replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    settings = "".join(f".param {name}={value}\n" for name, value in params.items())
    # ngspice keeps the last value of a parameter, so overrides of the deck's defaults go last
    late = "".join(f".param {name}={value}\n" for name, value in (overrides or {}).items())
    netlist_part, control, tail = rest.partition(".control")
    deck = f"{title}\n{header}.include {netlist}\n{settings}{netlist_part}{late}{control}{tail}"
    path = workdir / f"trim_{tag}.sp"
    path.write_text(deck)
    log = workdir / f"trim_{tag}.log"
    result = subprocess.run(
        ["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir, timeout=1200
    )
    log.write_text(result.stdout + result.stderr)
    figures = dict(
        (match.group(1), float(match.group(2)))
        for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)
    )
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise TrimError(f"ngspice failed on {path.name}, see {log}")
    return figures


def run_bench(ibias_scale: float = 1.0) -> int:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    except KeyError as missing:
        print(f"trim: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    tester = header_at(header, TRIM_TEMP, TRIM_VDD)
    overrides = {"ibias_scale": ibias_scale}

    def measure(code):
        figures = simulate(tester, netlist, {"trim": code, "inj": 0}, workdir, f"t{code}", overrides)
        if "idump_ua" not in figures:
            raise TrimError(f"code {code}: the deck printed no idump_ua")
        print(f"trim code {code}: dump pin {figures['idump_ua']:.4f} uA", file=sys.stderr)
        return figures["idump_ua"]

    try:
        code, readings = search(measure)
        held = simulate(header, netlist, {"trim": code, "inj": 1}, workdir, "held", overrides)
    except (TrimError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    if "ife_ua" not in held:
        print("trim: the held run printed no ife_ua", file=sys.stderr)
        return 1
    if ibias_scale != 1.0:
        print(f"ibias_scale = {ibias_scale:g}")
    print(f"code = {code}")
    print(f"ifs_tester_ua = {readings[code]:.4f}")
    print(f"ifs_last_ua = {held['ife_ua']:.4f}")
    print(f"trim_steps = {len(readings)}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="store_true", help="run as the signoff command bench")
    parser.add_argument("--ibias-scale", type=float, default=1.0,
                        help="IBIAS as a multiple of its 10 uA, to show the trim range")
    args = parser.parse_args(argv)
    if args.bench:
        return run_bench(args.ibias_scale)
    parser.print_help()
    return 2


if __name__ == "__main__":
    sys.exit(main())
