#!/usr/bin/env python3
"""Summarises a mismatch run of pixel_inl_tb as an INL yield, one line a corner.

Reads each sample's post.log under SPEC/pixel_inl_tb (a `signoff sim ... --samples N --out DIR`
leaves them in DIR/spec). A sample that lacks a figure stops the summary with an error.
"""

import argparse
import pathlib
import re
import statistics
import sys

FIGURES = ("inl_lsb", "inl_signed_lsb", "full_scale_ua")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


def read_sample(folder):
    values = {}
    for line in (folder / "post.log").read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() in FIGURES:
            values[name.strip()] = float(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"{folder}: no {', '.join(missing)} in post.log")
    return values


def summarise(samples, limit):
    peaks = [sample["inl_lsb"] for sample in samples]
    signed = [sample["inl_signed_lsb"] for sample in samples]
    full_scale = [sample["full_scale_ua"] for sample in samples]
    over = sorted((peak for peak in peaks if peak > limit), reverse=True)
    return {
        "samples": len(samples),
        "over": len(over),
        "over_values": over,
        "worst": max(peaks),
        "signed_mean": statistics.mean(signed),
        "signed_sigma": statistics.stdev(signed),
        "fs_sigma_pct": 100 * statistics.stdev(full_scale) / statistics.mean(full_scale),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of a signoff sim run")
    parser.add_argument("--limit", type=float, default=1.0, help="INL limit in LSB")
    args = parser.parse_args()

    corners = {}
    for folder in sorted((args.spec / "pixel_inl_tb").iterdir()):
        match = SAMPLE.match(folder.name)
        if match:
            corners.setdefault(match["corner"], []).append(read_sample(folder))
    if not corners:
        sys.exit(f"{args.spec}: no mismatch samples of pixel_inl_tb")

    print("| corner | samples | over 1 LSB | worst INL (LSB) | signed peak mean (LSB) | signed peak sigma (LSB) | full-scale sigma (%) |")
    print("|---|---|---|---|---|---|---|")
    for corner, samples in corners.items():
        figures = summarise(samples, args.limit)
        over = str(figures["over"])
        if figures["over_values"]:
            over += " (" + ", ".join(f"{value:.2f}" for value in figures["over_values"]) + ")"
        print(f"| {corner} | {figures['samples']} | {over} | {figures['worst']:.2f} "
              f"| {figures['signed_mean']:+.3f} | {figures['signed_sigma']:.3f} | {figures['fs_sigma_pct']:.2f} |")


if __name__ == "__main__":
    main()
