#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_cdac.py  writes the binary MIM array netlist
# ---------------------------------------------------------------------------
"""Write cells/pecsar_cdac.spice, one instance for every unit capacitor."""
import argparse
from pathlib import Path

BITS = 10
UNIT = "sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5"

# Driver widths in um at L 0.15, from the MSB group down
NMOS_WIDTH = {9: 1.0, 8: 0.5, 7: 0.42, 6: 0.42, 5: 0.42, 4: 0.42, 3: 0.42, 2: 0.42, 1: 0.42, 0: 0.42}
PMOS_WIDTH = {9: 5.0, 8: 2.5, 7: 1.26, 6: 0.64, 5: 0.42, 4: 0.42, 3: 0.42, 2: 0.42, 1: 0.42, 0: 0.42}

# Triode resistance at |Vgs| = VDD, switch table ss_cold
NMOS_OHM_UM = 784.0
PMOS_OHM_UM = 4361.0
UNIT_FF = 5.45


def junction(width):
    """Single-finger drain or source area (um^2) and perimeter (um)."""
    return round(0.29 * width, 4), round(2 * (width + 0.29), 4)


def mos(name, drain, gate, source, bulk, model, width):
    area, perimeter = junction(width)
    return (f"{name:<8} {drain:<5} {gate:<4} {source:<4} {bulk:<4} sky130_fd_pr__{model} "
            f"w={width:<4} l=0.15 ad={area:<6} as={area:<6} pd={perimeter:<5} ps={perimeter}")


def ruled(title):
    rule = "* " + "-" * 75
    return [rule, f"* {title}", rule]


def netlist():
    lines = ruled("pecsar_cdac.spice  Binary MIM array, written by cells/gen_cdac.py")
    lines += [
        "* Every unit is its own instance, so each draws its own mismatch.",
        "* Single-finger devices use ad = as = 0.29*w and pd = ps = 2*(w + 0.29), in um.",
        "",
        ".subckt pecsar_cdac TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 DUM VDD VSS",
        "",
    ]

    lines += ruled("Bottom-plate drivers")
    lines += [
        "* Each group gets Ron*C near 2.5 ns at ss_cold, half the 5 ns settling",
        "* budget, and the small groups stop at minimum width. Ron is taken from",
        f"* the switch table at ss_cold ({NMOS_OHM_UM:g} Ohm um nfet_01v8, {PMOS_OHM_UM:g} Ohm um pfet_01v8).",
    ]
    for bit in range(BITS - 1, -1, -1):
        load_pf = (1 << bit) * UNIT_FF / 1000
        tau_n = NMOS_OHM_UM / NMOS_WIDTH[bit] * load_pf / 1000
        tau_p = PMOS_OHM_UM / PMOS_WIDTH[bit] * load_pf / 1000
        lines.append(f"* group {bit}, {load_pf * 1000:.0f} fF, Ron*C {tau_n:.2f} ns down and {tau_p:.2f} ns up")
        lines.append(mos(f"XMN{bit}", f"BOT{bit}", f"B{bit}", "VSS", "VSS", "nfet_01v8", NMOS_WIDTH[bit]))
        lines.append(mos(f"XMP{bit}", f"BOT{bit}", f"B{bit}", "VDD", "VDD", "pfet_01v8", PMOS_WIDTH[bit]))
    lines.append("")

    for bit in range(BITS - 1, -1, -1):
        lines += ruled(f"Group {bit}, {1 << bit} units")
        for unit in range(1 << bit):
            lines.append(f"XC{bit}_{unit} TOP BOT{bit} {UNIT}")
        lines.append("")

    lines += ruled("Dummy unit")
    lines.append(f"XCDUM TOP DUM {UNIT}")
    lines.append("")

    lines.append(".ends pecsar_cdac")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(__file__).with_name("pecsar_cdac.spice"))
    args = parser.parse_args()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(netlist())


if __name__ == "__main__":
    main()
