# ============================================================================
# gmid.py  --  gm/ID tables of the sg13_lv devices
# ============================================================================
"""Writes build/gmid/<device>_l<L>.csv at the typical corner.

Run as: python3 -m witsense.gmid [--corner tt]
"""

import argparse
import csv
from pathlib import Path

import numpy as np

from . import spice

LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
VDS = 0.4
COLUMNS = ("vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vdsat", "vth")


def deck(device, length, corner):
    sign = -1 if device == "pmos" else 1
    instance = f"n.xm1.nsg13_lv_{device}"
    probes = " ".join(f"@{instance}[{name}]" for name in ("ids", "gm", "gds", "cgg", "vdss", "vth"))
    return f"""gm/ID sweep of sg13_lv_{device}, L {length} um
{spice.header(corner)}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1 as={WIDTH_UM * 0.34}p ad={WIDTH_UM * 0.34}p ps={2 * (WIDTH_UM + 0.34)}u pd={2 * (WIDTH_UM + 0.34)}u
.control
save {probes}
dc vg 0 {sign * 1.2} {sign * 0.01}
wrdata table.txt {probes}
.endc
.end
"""


def sweep(device, length, corner, folder):
    spice.run(deck(device, length, corner), folder, f"{device}_{length}", outputs=("table.txt",))
    raw = np.loadtxt(Path(folder) / "table.txt")
    vgs = np.abs(raw[:, 0])
    ids, gm, gds, cgg, vdss, vth = (np.abs(raw[:, 2 * k + 1]) for k in range(6))
    keep = ids > 1e-12
    rows = np.column_stack([vgs, ids / WIDTH_UM, gm / ids, gm / gds, gm / (2 * np.pi * cgg) / 1e9, vdss, vth])[keep]
    return rows


def lookup(device, length, gm_id, column, folder=Path("build/gmid")):
    """One column of a table read at a given gm/ID (on the strong-inversion side)."""
    rows = np.loadtxt(Path(folder) / f"{device}_l{length}.csv", delimiter=",", skiprows=1)
    order = np.argsort(rows[:, 2])
    return float(np.interp(gm_id, rows[order, 2], rows[order, COLUMNS.index(column)]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=spice.CORNERS)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    corner, out = spice.CORNERS[args.corner], Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            rows = sweep(device, length, corner, out / "runs")
            with open(out / f"{device}_l{length}.csv", "w", newline="") as stream:
                table = csv.writer(stream)
                table.writerow(COLUMNS)
                table.writerows([f"{value:.6g}" for value in row] for row in rows)
    print(f"gm/ID tables written to {out}")


if __name__ == "__main__":
    main()
