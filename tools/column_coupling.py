#!/usr/bin/env python3
"""Capacitance per micrometre from COL to every line of the column's routing, in cross-section."""
import argparse

import numpy as np

EPSILON_AF_UM = 8.854 * 4.0   # uniform oxide of relative permittivity 4.0
GRID_UM = 0.05

# metal heights above the substrate (sky130A stack, bottom and top in um)
MET3 = (2.7861, 3.6311)
MET5 = (5.3711, 6.6311)

# The column's tracks, x in um from COL's centre. COL runs between two VSSL shields 1 um away
# (at minimum spacing they would double COL's capacitance), and the switching lines run on m3
# at least 5 um beyond the shield on one side, DUMPP on the other.
# The pixel's m5 ground strap (15 um, the local ground) lies over COL and both shields.
SHIELDED = {
    "col": (-1.0, 1.0, MET3),
    "shield_left": (-3.0, -2.0, MET3),
    "shield_right": (2.0, 3.0, MET3),
    "dumpp": (-4.3, -3.3, MET3),
    "inj": (8.0, 8.5, MET3),
    "supd": (10.0, 10.5, MET3),
    "sclk": (12.0, 13.0, MET3),
    "srst_n": (14.5, 15.0, MET3),
    "sdata": (16.5, 16.8, MET3),
    "strap": (-7.5, 7.5, MET5),
}
GROUNDED = ("shield_left", "shield_right", "strap")

# the same lines at minimum m3 spacing beside COL, no shields and no strap, for comparison
UNSHIELDED = {
    "col": (-1.0, 1.0, MET3),
    "dumpp": (-2.3, -1.3, MET3),
    "inj": (1.3, 1.8, MET3),
    "supd": (2.1, 2.6, MET3),
    "sclk": (2.9, 3.9, MET3),
    "srst_n": (4.2, 4.7, MET3),
    "sdata": (5.0, 5.3, MET3),
}

X_RANGE = (-20.0, 24.0)
Y_TOP = 12.0


def laplacian(field):
    # zero flux on the sides and the top: a ghost node equal to its neighbour
    padded = np.pad(field, 1, mode="edge")
    return (4 * field - padded[:-2, 1:-1] - padded[2:, 1:-1]
            - padded[1:-1, :-2] - padded[1:-1, 2:])


def solve(tracks, driven, iterations):
    nx = int(round((X_RANGE[1] - X_RANGE[0]) / GRID_UM)) + 1
    ny = int(round(Y_TOP / GRID_UM)) + 1
    x = X_RANGE[0] + GRID_UM * np.arange(nx)
    y = GRID_UM * np.arange(ny)
    yy, xx = np.meshgrid(y, x, indexing="ij")

    masks = {}
    fixed = np.zeros((ny, nx), bool)
    fixed[0, :] = True   # substrate
    for name, (left, right, (bottom, top)) in tracks.items():
        mask = (xx >= left - 1e-9) & (xx <= right + 1e-9) & (yy >= bottom - 1e-9) & (yy <= top + 1e-9)
        masks[name] = mask
        fixed |= mask
    free = ~fixed

    potential = np.zeros((ny, nx))
    potential[masks[driven]] = 1.0

    # conjugate gradients on the free nodes
    def operator(values):
        return free * laplacian(free * values)

    solution = np.zeros_like(potential)
    residual = -(free * laplacian(potential))
    direction = residual.copy()
    norm = np.sum(residual * residual)
    for _ in range(iterations):
        product = operator(direction)
        step = norm / np.sum(direction * product)
        solution += step * direction
        residual -= step * product
        new_norm = np.sum(residual * residual)
        if new_norm < 1e-20:
            break
        direction = residual + (new_norm / norm) * direction
        norm = new_norm
    else:
        raise SystemExit(f"error: no convergence after {iterations} iterations (residual {new_norm:.3g})")

    field = potential + solution
    flux = laplacian(field)
    charges = {name: EPSILON_AF_UM * float(np.sum(flux[mask])) for name, mask in masks.items()}
    charges["substrate"] = EPSILON_AF_UM * float(np.sum(flux[0, :]))
    return charges


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--iterations", type=int, default=20000)
    args = parser.parse_args()

    print("| line | to COL, shielded (aF/um) | to COL, unshielded (aF/um) |")
    print("|---|---|---|")
    shielded = solve(SHIELDED, "col", args.iterations)
    unshielded = solve(UNSHIELDED, "col", args.iterations)
    for name in ("dumpp", "inj", "supd", "sclk", "srst_n", "sdata"):
        print(f"| {name} | {-shielded[name]:.4f} | {-unshielded[name]:.2f} |")
    ground = sum(-shielded[name] for name in GROUNDED) - shielded["substrate"]
    print(f"| COL total | {shielded['col']:.2f} | {unshielded['col']:.2f} |")
    print(f"| COL to shields, strap and substrate | {ground:.2f} | |")

    print()
    print("| line | total, shielded routing (aF/um) |")
    print("|---|---|")
    for name in ("inj", "supd", "sclk", "srst_n", "sdata"):
        print(f"| {name} | {solve(SHIELDED, name, args.iterations)[name]:.1f} |")


if __name__ == "__main__":
    main()
