# ---------------------------------------------------------------------------
# ngspice.py  batch ngspice runs for the command benches
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import tempfile
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def failed(stdout, stderr):
    """ngspice often exits 0 after an error, so its output is read as well."""
    return "Error" in stdout or "error:" in (stdout + stderr).lower()


def run(work, deck_name):
    """Run deck_name in work, write STEM.log beside it and return the ngspice CPU time in s.
    The time is this run's own, read when it is reaped, so that runs in other
    threads of the bench do not add to it."""
    log = Path(work) / (Path(deck_name).stem + ".log")
    with open(log, "w") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=work, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        err.seek(0)
        stderr = err.read()
    stdout = log.read_text(errors="replace")
    log.write_text(stdout + stderr)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {deck_name}, see {log.name}")
    if failed(stdout, stderr):
        raise SimulationError(f"ngspice reported an error on {deck_name}, see {log.name}")
    return usage.ru_utime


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
