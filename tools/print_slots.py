#!/usr/bin/env python3
"""Prints the whole bench's code slots as a table: code, gain, injected current and charge."""

import argparse
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SLOTS = [("code0", 0, "high"), ("code1", 1, "high"), ("code2", 2, "high"), ("code4", 4, "high"),
         ("code8", 8, "high"), ("code16", 16, "high"), ("code32", 32, "high"), ("code64", 64, "high"),
         ("code128", 128, "high"), ("code255", 255, "high"), ("code255_low", 255, "low")]


def slot_table(log_text: str) -> list:
    values = {name: float(value) for name, value in FIGURE.findall(log_text)}
    rows = []
    for name, code, gain in SLOTS:
        keys = (f"injected_ua_{name}", f"charge_fc_{name}", f"charge_err_pct_{name}")
        missing = [key for key in keys if key not in values]
        if missing:
            raise ValueError(f"the run log has no {', '.join(missing)}")
        rows.append((code, gain) + tuple(values[key] for key in keys))
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=pathlib.Path, help="run.log of a whole run")
    args = parser.parse_args(argv)
    try:
        rows = slot_table(args.log.read_text())
    except (OSError, ValueError) as error:
        print(f"print_slots: {args.log}: {error}", file=sys.stderr)
        return 1
    print(f"{'code':>5} {'gain':>5} {'injected (uA)':>14} {'charge (fC)':>12} {'against I x T (%)':>18}")
    for code, gain, current, charge, error in rows:
        print(f"{code:>5} {gain:>5} {current:>14.4f} {charge:>12.2f} {error:>+18.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
