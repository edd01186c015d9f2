#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid.py  gm/ID sizing tables from ngspice over corners
# ---------------------------------------------------------------------------
import argparse
import csv
import math
from pathlib import Path

import kit

# Devices and channel lengths
DEVICES = {
    "nfet_01v8":     {"type": "n", "lengths": [0.15, 0.25, 0.5, 1.0, 2.0]},
    "pfet_01v8":     {"type": "p", "lengths": [0.15, 0.25, 0.5, 1.0, 2.0]},
    "pfet_01v8_lvt": {"type": "p", "lengths": [0.35, 0.5, 1.0, 2.0]},
}
WIDTH_UM = 4.0
VGS_STEP = 0.01
COLUMNS = ["l_um", "vgs", "gm_id", "id_w_ua_per_um", "ft_ghz", "gm_gds", "vth"]
PARAMS = ["id", "gm", "gds", "cgg", "vth"]


def deck(device, corner):
    spec = DEVICES[device]
    sign = 1 if spec["type"] == "n" else -1
    vdd = kit.CORNERS[corner]["vdd"]
    ad = 0.29 * WIDTH_UM
    pd = 2 * (WIDTH_UM + 0.29)
    lines = [f"gm/ID table {device} {corner}", kit.header(corner)]

    # One device a length, each with its own drain source at half the supply
    lines.append(f"vg g 0 0")
    lines.append(f"vb b 0 {0 if sign > 0 else vdd}")
    lines.append(f"vs s 0 {0 if sign > 0 else vdd}")
    for index, length in enumerate(spec["lengths"]):
        drain = vdd / 2
        lines.append(f"vd{index} d{index} 0 {drain}")
        lines.append(f"xm{index} d{index} g s b sky130_fd_pr__{device} w={WIDTH_UM} l={length} "
                     f"ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}")

    saves = []
    for index in range(len(spec["lengths"])):
        for param in PARAMS:
            saves.append(f"@m.xm{index}.msky130_fd_pr__{device}[{param}]")
    lines.append(".save " + " ".join(saves))
    lines.append(".control")
    lines.append(f"dc vg 0 {vdd} {VGS_STEP}")
    for index in range(len(spec["lengths"])):
        vectors = " ".join(f"@m.xm{index}.msky130_fd_pr__{device}[{p}]" for p in PARAMS)
        lines.append(f"wrdata l{index}.dat {vectors}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def build(device, corner, outdir):
    spec = DEVICES[device]
    vdd = kit.CORNERS[corner]["vdd"]
    work = outdir / "work" / f"gmid_{device}_{corner}"
    kit.run(deck(device, corner), work, "gmid")
    rows = []
    for index, length in enumerate(spec["lengths"]):
        for vg, current, gm, gds, cgg, vth in kit.read_wrdata(work / f"l{index}.dat", 1 + len(PARAMS)):
            # PMOS source sits at VDD, so its gate drive is VDD - VG
            vgs = vg if spec["type"] == "n" else vdd - vg
            current = abs(current)
            if current < 1e-12 or gm <= 0:
                continue
            rows.append([length, round(vgs, 4), gm / current, current / WIDTH_UM * 1e6,
                         gm / (2 * math.pi * abs(cgg)) / 1e9 if cgg else 0.0,
                         gm / gds if gds > 0 else 0.0, abs(vth)])
    rows.sort(key=lambda r: (r[0], r[1]))
    path = outdir / f"gmid_{device}_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{v:.5g}" for v in row])
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", action="append", choices=list(kit.CORNERS))
    args = parser.parse_args()
    outdir = Path(args.out)
    outdir.mkdir(parents=True, exist_ok=True)
    for corner in args.corner or list(kit.CORNERS):
        for device in DEVICES:
            print(build(device, corner, outdir))


if __name__ == "__main__":
    main()
