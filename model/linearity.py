"""INL and DNL of a DAC transfer curve by endpoint fit."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

CODES = 256


class SweepError(ValueError):
    """A sweep that cannot be judged: truncated, garbled or flat."""


@dataclass
class Linearity:
    inl: np.ndarray
    dnl: np.ndarray
    lsb: float
    offset: float

    @property
    def worst_inl(self) -> float:
        return worst(self.inl)

    @property
    def worst_dnl(self) -> float:
        return worst(self.dnl)


def worst(values) -> float:
    """Signed value of largest magnitude; the first one wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise SweepError("no values to judge")
    return float(values[int(np.argmax(np.abs(values)))])


def parse_sweep(text: str, codes: int = CODES, name: str = "sweep"):
    """Currents indexed by code from 'code current' lines.

    ngspice's wrdata writes the sweep variable and each vector as pairs, so a line may
    carry more columns; the first two are used. Every code 0 .. codes-1 must appear once.
    """
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith(("#", "*")):
            continue
        if len(fields) < 2:
            raise SweepError(f"{name}:{number}: expected a code and a current, got {line.strip()!r}")
        try:
            code_value, current = float(fields[0]), float(fields[1])
        except ValueError:
            raise SweepError(f"{name}:{number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(code_value) and math.isfinite(current)):
            raise SweepError(f"{name}:{number}: not finite: {line.strip()!r}")
        code = round(code_value)
        if abs(code - code_value) > 1e-6 or not 0 <= code < codes:
            raise SweepError(f"{name}:{number}: {fields[0]} is not a code from 0 to {codes - 1}")
        if code in rows:
            raise SweepError(f"{name}:{number}: code {code} appears twice")
        rows[code] = current
    missing = [code for code in range(codes) if code not in rows]
    if missing:
        raise SweepError(
            f"{name}: truncated sweep, {len(missing)} of {codes} codes missing (first {missing[0]})"
        )
    return np.array([rows[code] for code in range(codes)])


def read_sweep(path: str, codes: int = CODES):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read the sweep: {error}") from None
    return parse_sweep(text, codes, path)


def endpoint_fit(currents, codes: int = CODES) -> Linearity:
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size != codes:
        raise SweepError(f"a transfer curve needs {codes} codes, got shape {currents.shape}")
    bad = np.flatnonzero(~np.isfinite(currents))
    if bad.size:
        raise SweepError(f"current at code {bad[0]} is not finite ({currents[bad[0]]})")
    steps = currents.size - 1
    lsb = (currents[-1] - currents[0]) / steps
    if not lsb > 0:
        raise SweepError(f"full scale ({currents[-1]:.6g}) is not above code 0 ({currents[0]:.6g})")
    line = currents[0] + lsb * np.arange(currents.size)
    inl = (currents - line) / lsb
    dnl = np.diff(currents) / lsb - 1.0
    return Linearity(inl=inl, dnl=dnl, lsb=float(lsb), offset=float(currents[0]))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep", nargs="?",
                        help="two-column file of code and current in A (default: linearity.txt in $SIGNOFF_DIR)")
    parser.add_argument("--codes", type=int, default=CODES)
    args = parser.parse_args(argv)
    if args.sweep is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("linearity: no sweep file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        args.sweep = os.path.join(os.environ["SIGNOFF_DIR"], "linearity.txt")
    try:
        result = endpoint_fit(read_sweep(args.sweep, args.codes), args.codes)
    except SweepError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    currents = result.offset + result.lsb * (np.arange(args.codes) + result.inl)
    print(f"dnl_lsb = {abs(result.worst_dnl):.4f}")
    print(f"inl_lsb = {abs(result.worst_inl):.4f}")
    print(f"dnl_signed_lsb = {result.worst_dnl:.4f}")
    print(f"inl_signed_lsb = {result.worst_inl:.4f}")
    print(f"lsb_na = {result.lsb * 1e9:.4f}")
    print(f"code0_ua = {currents[0] * 1e6:.5f}")
    print(f"full_scale_ua = {currents[-1] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
