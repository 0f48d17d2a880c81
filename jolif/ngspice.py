import os
import re
import subprocess
import tempfile
from pathlib import Path

from jolif.errors import JolifError


class SimulationError(JolifError):
    pass


SPICEINIT = "set num_threads=1\n"

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


def workers(runs: int) -> int:
    """Parallel ngspice runs, one thread each, never more than this process's share of the cores it may use."""
    cores = len(os.sched_getaffinity(0))

    # pytest-xdist starts this many test processes on the same cores
    processes = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    if processes < 1:
        raise ValueError(f"PYTEST_XDIST_WORKER_COUNT is {processes}")
    return max(1, min(runs, cores // processes))


def run(deck: str, folder: Path | None = None, name: str = "run", max_seconds: int = 3000) -> str:
    """Run one ngspice deck in batch mode on one thread and return its output."""
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="jolif_") as scratch:
            return run(deck, Path(scratch), name, max_seconds)
    work = Path(folder)
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{name}.sp"
    path.write_text(deck)

    # ngspice 45 evaluates BSIM4 devices on two OpenMP threads whatever OMP_NUM_THREADS says,
    # and reads this file from the folder it starts in
    (work / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=work, env=env, capture_output=True,
                              text=True, timeout=max_seconds)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice did not finish {path}") from error
    output = done.stdout + done.stderr
    (work / f"{name}.out").write_text(output)
    if done.returncode != 0 or ERROR_LINE.search(output):
        raise SimulationError(f"ngspice failed on {path}:\n{output[-3000:]}")
    return output
