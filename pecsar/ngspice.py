# ---------------------------------------------------------------------------
# ngspice.py  batch ngspice runs for the command benches
# ---------------------------------------------------------------------------
import math
import resource
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def failed(stdout, stderr):
    """ngspice often exits 0 after an error, so its output is read as well."""
    return "Error" in stdout or "error:" in (stdout + stderr).lower()


def run(work, deck_name):
    """Run deck_name in work, write STEM.log beside it and return the ngspice CPU time in s."""
    log = Path(deck_name).stem + ".log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=work, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (Path(work) / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck_name}, see {log}")
    if failed(result.stdout, result.stderr):
        raise SimulationError(f"ngspice reported an error on {deck_name}, see {log}")
    return cpu


def printed(path, names):
    """Values of 'name = number' lines that a deck printed, the last of each name.
    Raises SimulationError when one is missing or is not a number."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from error
    values = {}
    for line in lines:
        words = line.split("=")
        if len(words) != 2 or words[0].strip() not in names:
            continue
        try:
            value = float(words[1].split()[0])
        except (ValueError, IndexError) as error:
            raise SimulationError(f"{path}: cannot read '{line.strip()}'") from error
        if not math.isfinite(value):
            raise SimulationError(f"{path}: '{line.strip()}' is not finite")
        values[words[0].strip()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{path}: {', '.join(missing)} not printed")
    return values
