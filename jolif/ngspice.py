import os
import subprocess
import tempfile
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def run(deck: str, folder: Path | None = None, name: str = "run", max_seconds: int = 3000) -> str:
    """Run one ngspice deck in batch mode on one thread and return its output."""
    own = folder is None
    work = Path(tempfile.mkdtemp(prefix="jolif_")) if own else Path(folder)
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{name}.sp"
    path.write_text(deck)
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
    lowered = output.lower()
    if done.returncode != 0 or "error" in lowered and "no error" not in lowered:
        raise SimulationError(f"ngspice failed on {path}:\n{output[-3000:]}")
    return output


def values(output: str) -> dict[str, float]:
    """Lines of the form 'name = number' printed by the deck."""
    found = {}
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        key = parts[0].strip()
        try:
            found[key] = float(parts[1].split()[0])
        except (ValueError, IndexError):
            continue
    return found
