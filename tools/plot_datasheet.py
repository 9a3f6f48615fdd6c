#!/usr/bin/env python3
"""Draws the datasheet's plots into doc/ from the run folders of a signoff run and of signoff sim."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "layout"))

from linearity import endpoint_fit, read_sweep  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class PlotError(RuntimeError):
    """A run folder lacks what a plot needs."""


def corner_of(path: pathlib.Path) -> str:
    for part in path.parts:
        for corner in CORNERS:
            if part == corner or part.startswith(corner + "_") or part.startswith(corner + "-"):
                return corner
    raise PlotError(f"no corner in the path {path}")


def runs(spec: pathlib.Path, bench: str, name: str):
    """Every file NAME under the bench's run folders, with its corner, in a stable order."""
    found = sorted((spec / bench).rglob(name))
    if not found:
        raise PlotError(f"no {name} under {spec / bench}")
    return [(corner_of(path.relative_to(spec)), path) for path in found]


def run_at(spec: pathlib.Path, bench: str, name: str, corner: str) -> pathlib.Path:
    """The file NAME of the bench's run at one corner."""
    chosen = [path for found, path in runs(spec, bench, name) if found == corner]
    if not chosen:
        raise PlotError(f"no {bench} run at {corner}")
    return chosen[0]


def figures(log: pathlib.Path) -> dict:
    return {name: float(value) for name, value in FIGURE.findall(log.read_text())}


def table(path: pathlib.Path) -> np.ndarray:
    """wrdata output: pairs of columns (scale, value); the first scale and every value are kept."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise PlotError(f"{path} holds no waveform")
    return np.column_stack([data[:, 0]] + [data[:, k] for k in range(1, data.shape[1], 2)])


def save(figure, name: str, out: pathlib.Path):
    figure.tight_layout()
    path = out / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


# transfer curve, INL and DNL
def plot_linearity(spec, out):
    figure, (curve, inl_axis, dnl_axis) = plt.subplots(3, 1, figsize=(7, 8), sharex=True)
    labelled = set()
    for corner, path in runs(spec, "linearity", "linearity.txt"):
        currents = read_sweep(str(path))
        result = endpoint_fit(currents)
        codes = np.arange(len(currents))
        label = corner if corner not in labelled else None
        if label:
            curve.plot(codes, np.asarray(currents) * 1e6, color=COLOURS[corner], label=label)
        labelled.add(corner)
        inl_axis.plot(codes, result.inl, color=COLOURS[corner], lw=0.8, alpha=0.7)
        dnl_axis.plot(codes[1:], result.dnl, color=COLOURS[corner], lw=0.8, alpha=0.7)
    curve.set_ylabel("injected current (uA)")
    curve.legend()
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    for axis in (curve, inl_axis, dnl_axis):
        axis.grid(alpha=0.3)
    curve.set_title("Last pixel, high gain, extracted array and pixel, every mismatch sample")
    save(figure, "transfer_inl_dnl.png", out)


# LSB error against the column ground drop
def plot_ground_drop(spec, out):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, log in runs(spec, "ground_drop", "run.log"):
        values = figures(log)
        points = sorted(int(name.rsplit("_", 1)[1]) for name in values if name.startswith("gnd_drop_mv_"))
        if not points:
            raise PlotError(f"{log} prints no ground drop")
        drop = [values[f"gnd_drop_mv_{k}"] for k in points]
        current_mode = [values[f"lsb_err_pct_{k}"] for k in points]
        voltage_mode = [values[f"vm_lsb_err_pct_{k}"] for k in points]
        axis.plot(drop, current_mode, "o-", color=COLOURS[corner], label=f"HOLSI, current mode, {corner}")
        axis.plot(drop, voltage_mode, "s--", color=COLOURS[corner], label=f"gate voltage up the column, {corner}")
    axis.axhspan(-1, 1, color="0.9", label="row lsb_last_vs_first")
    axis.set_xlabel("ground drop at the last pixel, full scale (mV)")
    axis.set_ylabel("LSB error, last pixel against first (%)")
    axis.set_yscale("symlog", linthresh=1)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "ground_drop.png", out)


# injected pulses at codes 8, 64 and 255
def plot_pulses(spec, out, corner="tt"):
    path = run_at(spec, "whole", "whole_pulses.txt", corner)
    folder = path.parent
    data = table(path)
    values = figures(folder / "run.log")
    time, current, inj = data[:, 0], data[:, 1], data[:, 2]
    # INJ gets its own axis under each current, so that it never reads as a second current
    figure, axes = plt.subplots(2, 3, figsize=(10, 4.2), sharex="col",
                                gridspec_kw={"height_ratios": [3, 1]})
    for column, name in enumerate(("code8", "code64", "code255")):
        start = values.get(f"slot_start_us_{name}")
        error = values.get(f"charge_err_pct_{name}")
        if start is None or error is None:
            raise PlotError(f"whole prints no slot start or charge error for {name}")
        inside = (time >= (start + 1.0) * 1e-6) & (time <= (start + 2.0) * 1e-6)
        slot_time = (time[inside] - start * 1e-6) * 1e6
        axis, inj_axis = axes[0, column], axes[1, column]
        axis.plot(slot_time, current[inside] * 1e6, color="tab:blue")
        axis.set_title(f"{name.replace('code', 'code ')}: charge {error:+.2f} % against I x T", fontsize=9)
        axis.grid(alpha=0.3)
        inj_axis.plot(slot_time, inj[inside], color="0.4", lw=0.8)
        inj_axis.set_ylim(-0.2, 2.1)
        inj_axis.set_yticks([0, 1.8])
        inj_axis.set_xlabel("time in slot (us)")
        inj_axis.grid(alpha=0.3)
    axes[0, 0].set_ylabel("front-end current (uA)")
    axes[1, 0].set_ylabel("INJ (V)")
    save(figure, "pulses.png", out)


# select chain: the last shift edge along the column, and the latches taking the pattern
def plot_chain(spec, out):
    chosen = runs(spec, "chain_short", "chain_waves.txt")
    figure, (edge_axis, sel_axis) = plt.subplots(1, 2, figsize=(10, 3.6))
    for corner, path in chosen:
        data = table(path)
        time, foot, top, data_in = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        high = foot > 0.5 * foot.max()
        rises = np.nonzero(high[1:] & ~high[:-1])[0]
        if len(rises) == 0:
            raise PlotError(f"{path}: SCLK never rises")
        last = time[rises[-1] + 1]
        near = (time > last - 2e-9) & (time < last + 3e-9)
        colour = COLOURS[corner]
        edge_axis.plot((time[near] - last) * 1e9, foot[near], color=colour, lw=1, label=f"{corner} SCLK, foot")
        edge_axis.plot((time[near] - last) * 1e9, top[near], color=colour, lw=1, ls="--", label=f"{corner} SCLK, pixel 64")
        edge_axis.plot((time[near] - last) * 1e9, data_in[near], color=colour, lw=1, ls=":", label=f"{corner} D, pixel 64")
        if corner == "tt":
            for column, name in ((4, "SUPD, pixel 64"), (5, "SEL 1"), (6, "SEL 2"), (7, "SEL 63"), (8, "SEL 64")):
                sel_axis.plot(time * 1e6, data[:, column], lw=1, label=name)
    edge_axis.set_xlabel("time from the last SCLK rise at the foot (ns)")
    edge_axis.set_ylabel("V")
    edge_axis.set_title("last shift edge", fontsize=9)
    edge_axis.legend(fontsize=6, ncol=1)
    edge_axis.grid(alpha=0.3)
    sel_axis.set_xlabel("time (us)")
    sel_axis.set_title("strobes and SELs at tt, alternating pattern", fontsize=9)
    sel_axis.legend(fontsize=7)
    sel_axis.grid(alpha=0.3)
    save(figure, "chain.png", out)


# column walk: only the selected pixel's front end takes the pulse
def plot_walk(spec, out, corner="tt"):
    # the CI run's short walk, or else the full walk of make column-walk
    try:
        path = run_at(spec, "column_walk_short", "walk_waves.txt", corner)
    except PlotError:
        path = run_at(spec, "column_walk", "walk_waves.txt", corner)
    data = table(path)
    time = data[:, 0] * 1e6
    names = ("first", "middle", "last")
    figure, (current_axis, line_axis) = plt.subplots(2, 1, figsize=(10, 4.6), sharex=True,
                                                     gridspec_kw={"height_ratios": [3, 2]})
    for column, name in enumerate(names, start=1):
        current_axis.plot(time, data[:, column] * 1e6, lw=1, label=f"front end, {name} pixel")
        line_axis.plot(time, data[:, column + 3] + 2.2 * (column - 1), lw=1, label=f"SEL, {name} pixel")
    line_axis.plot(time, data[:, 7] + 6.6, lw=1, color="0.3", label="INJ")
    line_axis.plot(time, data[:, 8] + 8.8, lw=1, color="0.6", label="SUPD")
    current_axis.set_ylabel("current (uA)")
    current_axis.legend(fontsize=7)
    current_axis.grid(alpha=0.3)
    line_axis.set_yticks([])
    line_axis.set_xlabel("time (us)")
    line_axis.legend(fontsize=6, ncol=5, loc="upper left")
    line_axis.grid(alpha=0.3)
    save(figure, "column_walk.png", out)


# full scale under the supply ripple
def plot_ripple(spec, out, corner="tt"):
    quiet = table(run_at(spec, "ripple", "ripple_quiet.txt", corner))
    rippled = table(run_at(spec, "ripple", "ripple_rippled.txt", corner))
    figure, (supply, current) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    window = (rippled[:, 0] >= 1e-6) & (rippled[:, 0] <= 1.5e-6)
    supply.plot(rippled[window, 0] * 1e6, rippled[window, 2], color="0.3")
    supply.set_ylabel("VDD (V)")
    calm = (quiet[:, 0] >= 1e-6) & (quiet[:, 0] <= 1.5e-6)
    current.plot(quiet[calm, 0] * 1e6, quiet[calm, 1] * 1e6, label="supply noise only", color="tab:blue")
    current.plot(rippled[window, 0] * 1e6, rippled[window, 1] * 1e6, label="with 50 mV, 10 MHz ripple",
                 color="tab:orange", alpha=0.8)
    for name, data in (("supply noise only", quiet), ("with ripple", rippled)):
        inside = (data[:, 0] >= 1e-6) & (data[:, 0] <= 3e-6)
        mean = np.trapezoid(data[inside, 1], data[inside, 0]) / (data[inside, 0][-1] - data[inside, 0][0])
        current.axhline(mean * 1e6, ls=":", color="tab:blue" if name.startswith("supply") else "tab:orange")
    current.set_ylabel("front-end current (uA)")
    current.set_xlabel("time (us)")
    current.legend(fontsize=8)
    for axis in (supply, current):
        axis.grid(alpha=0.3)
    save(figure, "ripple.png", out)


# output noise spectrum
def plot_noise(spec, out):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, path in runs(spec, "noise", "noise_spectrum.txt"):
        data = table(path)
        axis.loglog(data[:, 0], data[:, 1] * 1e12, color=COLOURS[corner], label=corner)
    axis.axhline(5, ls="--", color="0.5", label="stretch row, 5 pA/rtHz at 1 MHz")
    axis.axvline(1e6, ls=":", color="0.5")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current noise into FE (pA/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, "noise.png", out)


# unit map of the drawn array
def plot_array(out):
    import dac_array

    grid = dac_array.centroid_map()
    colours = {dac_array.PEDESTAL: "black", 0: "tab:gray", 1: "tab:brown", 2: "tab:pink", 3: "tab:olive",
               4: "tab:cyan", 5: "tab:purple", 6: "tab:orange", 7: "tab:blue"}
    figure, axis = plt.subplots(figsize=(5, 9))
    ring = dac_array.RING
    for row in range(-1, ring - 1):
        for column in range(-1, ring - 1):
            inside = 0 <= row < dac_array.CORE and 0 <= column < dac_array.CORE
            bit = grid[row][column] if inside else None
            colour = colours[bit] if inside else "0.85"
            axis.add_patch(plt.Rectangle((column * dac_array.UNIT_W, row * dac_array.UNIT_H),
                                         dac_array.UNIT_W, dac_array.UNIT_H, facecolor=colour,
                                         edgecolor="white", linewidth=0.6))
    handles = [plt.Rectangle((0, 0), 1, 1, color=colours[bit]) for bit in [7, 6, 5, 4, 3, 2, 1, 0, dac_array.PEDESTAL]]
    names = [f"bit {bit}" for bit in range(7, -1, -1)] + ["pedestal"]
    handles.append(plt.Rectangle((0, 0), 1, 1, color="0.85"))
    names.append("dummy")
    axis.legend(handles, names, fontsize=7, loc="upper center", ncol=4, bbox_to_anchor=(0.5, -0.05))
    axis.set_xlim(-dac_array.UNIT_W, (ring - 1) * dac_array.UNIT_W)
    axis.set_ylim(-dac_array.UNIT_H, (ring - 1) * dac_array.UNIT_H)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title("DAC unit array as drawn:\n16 x 16 core in a ring of dummies", fontsize=10)
    save(figure, "dac_array_bits.png", out)


PLOTS = {
    "linearity": plot_linearity,
    "ground_drop": plot_ground_drop,
    "pulses": plot_pulses,
    "ripple": plot_ripple,
    "noise": plot_noise,
    "chain": plot_chain,
    "walk": plot_walk,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=pathlib.Path, default=ROOT / "build" / "signoff" / "holsi" / "spec",
                        help="the spec folder of a signoff run or of signoff sim --out")
    parser.add_argument("--extra", type=pathlib.Path, action="append", default=[],
                        help="more spec folders, searched for the plots the first lacks")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("plots", nargs="*", default=list(PLOTS) + ["array"])
    args = parser.parse_args(argv)

    failed = 0
    for name in args.plots:
        if name == "array":
            plot_array(args.out)
            continue
        for spec in [args.spec] + args.extra:
            try:
                PLOTS[name](spec, args.out)
                break
            except PlotError as error:
                last = error
        else:
            print(f"plot {name}: {last}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
