# ---------------------------------------------------------------------------
# ngspice.py  batch ngspice runs for the command benches
# ---------------------------------------------------------------------------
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
