# ---------------------------------------------------------------------------
# kit.py  SKY130 model header and ngspice runner for the tables
# ---------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# Corners of the specification
CORNERS = {
    "tt":      {"process": "tt", "vdd": 1.80, "temp": 27,  "rescap": "res_typical__cap_typical", "fetpar": "tt", "respar": "nom", "cappar": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "rescap": "res_high__cap_high",       "fetpar": "ss", "respar": "high", "cappar": "high"},
    "ff_hot":  {"process": "ff", "vdd": 1.89, "temp": 85,  "rescap": "res_low__cap_low",         "fetpar": "ff", "respar": "low", "cappar": "low"},
}


def header(corner):
    """Model includes for one corner, as the sign-off header lays them out."""
    c = CORNERS[corner]
    cont = COMBINED / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{c['fetpar']}.spice",
        f".include {cont}/parameters_res_{c['respar']}.spice",
        f".include {cont}/parameters_cap_{c['cappar']}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{c['process']}.spice",
        f".include {COMBINED}/corners/{c['process']}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{c['rescap']}.spice",
        f".include {COMBINED}/rescap/{c['rescap']}__lin.spice",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, workdir, name):
    """Run one batch deck in its own folder and return its log text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower().replace("errors=0", ""):
        raise RuntimeError(f"ngspice failed on {deck}: see {workdir / (name + '.log')}")
    return log


def read_wrdata(path, columns):
    """Rows of a wrdata file, keeping every second column after the first (ngspice repeats the scale)."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if not parts:
            continue
        values = [float(p) for p in parts]
        kept = [values[0]] + values[1::2]
        if len(kept) != columns:
            raise ValueError(f"{path}: expected {columns} columns, got {len(kept)}")
        rows.append(kept)
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows
