#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# switch.py  switch on-resistance, leakage and junction tables
# ---------------------------------------------------------------------------
import argparse
import csv
from pathlib import Path

import kit

# Devices at minimum length, one micron wide
DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p"}
LENGTH = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}
WIDTH_UM = 1.0
VIN_STEP = 0.05
COLUMNS = ["device", "vin", "ron_plain_ohm_um", "ron_boot_ohm_um", "leak_pa_per_um", "cdrain_ff_per_um"]


def build(corner, outdir):
    rows = []
    for device in DEVICES:
        work = outdir / "work" / f"switch_{device}_{corner}"
        text = on_resistance_deck(device, corner)
        kit.run(text, work, "switch")
        data = kit.read_wrdata(work / "dc.dat", 4)
        cap = drain_capacitance(device, corner, work)
        for vin, iplain, iboot, ileak in data:
            rows.append([device, round(vin, 4),
                         abs(DELTA / iplain) * WIDTH_UM if iplain else float("inf"),
                         abs(DELTA / iboot) * WIDTH_UM if iboot else float("inf"),
                         abs(ileak) / WIDTH_UM * 1e12, cap])
    path = outdir / f"switch_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[0]] + [f"{v:.5g}" for v in row[1:]])
    return path


DELTA = 0.01


def bias(device, corner):
    """Supply, polarity, instance geometry, body and gate levels of one device."""
    vdd = kit.CORNERS[corner]["vdd"]
    ntype = DEVICES[device] == "n"
    ad = 0.29 * WIDTH_UM
    pd = 2 * (WIDTH_UM + 0.29)
    geometry = f"w={WIDTH_UM} l={LENGTH[device]} ad={ad:.3f} as={ad:.3f} pd={pd:.3f} ps={pd:.3f}"
    body = "0" if ntype else "vdd"
    on_gate = "vdd" if ntype else "0"
    off_gate = "0" if ntype else "vdd"
    return vdd, ntype, geometry, body, on_gate, off_gate


def on_resistance_deck(device, corner):
    vdd, ntype, geometry, body, on_gate, off_gate = bias(device, corner)
    boot = f"v(in)+{vdd}" if ntype else f"v(in)-{vdd}"
    return "\n".join([
        f"switch table {device} {corner}", kit.header(corner),
        f"vsup vdd 0 {vdd}",
        "vin in 0 0",
        # Output ends held 10 mV above the input
        f"eout out 0 in 0 1",
        f"vdelta outp out {DELTA}",
        f"xplain in {on_gate} ap {body} sky130_fd_pr__{device} {geometry}",
        "vap outp ap 0",
        f"bgate gb 0 v={boot}",
        f"xboot in gb ab {body} sky130_fd_pr__{device} {geometry}",
        "vab outp ab 0",
        # Off switch with its drain at mid-supply
        f"xoff in {off_gate} od {body} sky130_fd_pr__{device} {geometry}",
        f"vod od 0 {vdd / 2}",
        # Leakage of a micron is far below the default gmin of 1 pS
        ".option gmin=1e-16",
        ".control",
        f"dc vin 0 {vdd - DELTA:.3f} {VIN_STEP}",
        "let iplain = i(vap)",
        "let iboot = i(vab)",
        "let ileak = i(vod)",
        "wrdata dc.dat iplain iboot ileak",
        ".endc",
        ".end",
    ]) + "\n"


def drain_capacitance(device, corner, work):
    """Off drain capacitance per micron at mid-supply, from an AC run at 1 MHz."""
    vdd, ntype, geometry, body, _, off_gate = bias(device, corner)
    text = "\n".join([
        f"drain capacitance {device} {corner}", kit.header(corner),
        f"vsup vdd 0 {vdd}",
        f"xoff src {off_gate} d {body} sky130_fd_pr__{device} {geometry}",
        f"vsrc src 0 {0 if ntype else vdd}",
        f"vd d 0 dc {vdd / 2} ac 1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let cd = abs(imag(i(vd)))/(2*pi*1e6)",
        "print cd",
        ".endc",
        ".end",
    ]) + "\n"
    log = kit.run(text, work, "cap")
    for line in log.split("\n"):
        if line.strip().startswith("cd ="):
            return float(line.split("=")[1]) * 1e15 / WIDTH_UM
    raise ValueError(f"{work}: no drain capacitance printed")


def main():
    parser = argparse.ArgumentParser(description="switch tables")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", action="append", choices=list(kit.CORNERS))
    args = parser.parse_args()
    outdir = Path(args.out)
    outdir.mkdir(parents=True, exist_ok=True)
    for corner in args.corner or list(kit.CORNERS):
        print(build(corner, outdir))


if __name__ == "__main__":
    main()
