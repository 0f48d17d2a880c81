import fcntl
import os
import pickle
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import pytest

from jolif import cli, design, kit, ngspice, spec, transient

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"
BUILD = kit.ROOT / "build"

# modules of the long ngspice studies, longest first
LONG_STUDIES = ["test_opamp1_peak.py", "test_mixer_studies.py", "test_mixer.py", "test_lo_edges.py", "test_faults.py",
                "test_charge_errors.py", "test_int1_charge.py", "test_opamp1.py", "test_noise.py"]

# modules that neither read nor write build/ outside the fixtures below, so they can run beside the
# build; each passed on its own with no build folder and left none behind. The last three hold cases on
# the build's sizes, which wait for it.
BUILD_FREE = ["test_loop.py", "test_proxy.py", "test_measure.py", "test_int1.py", "test_layout_int1.py",
              "test_layout_mim_array.py", "test_layout_opamp1.py", "test_layout.py", "test_failures.py",
              "test_ngspice.py", "test_rules.py", "test_spec.py", "test_build.py", "test_structure.py",
              "test_guard_rings.py", "test_sizing.py", "test_ntf.py"]


def pytest_collection_modifyitems(items):
    # pytest-xdist hands out whole files in this order: the longest study, whose worker builds, then the
    # modules that run beside the build, then the other studies, so no long study is left to the end
    order = LONG_STUDIES[:1] + BUILD_FREE + LONG_STUDIES[1:]

    def rank(item):
        return order.index(item.path.name) if item.path.name in order else len(order)

    items.sort(key=rank)


def session_folder(tmp_path_factory) -> Path:
    # under pytest-xdist every worker has its own base folder inside the one the run shares
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@contextmanager
def locked(path: Path, wait: bool = True):
    """Hold an exclusive lock on path, yielding False when wait is off and another process holds it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            yield False
            return
        try:
            yield True
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


class Failed:
    def __init__(self, error: Exception):
        self.error = error


def once(folder: Path, make, wait: bool = True):
    """make(folder)'s result, made by the first worker of the session to ask and read back by the others.

    An exception is kept as the result and raised again to every worker that asks, so a
    failing run is not repeated. Returns None when wait is off and another worker is making it.
    """
    result = folder / "result.pickle"
    with locked(folder.with_name(folder.name + ".lock"), wait) as held:
        if not held:
            return None
        if not result.exists():
            try:
                found = make(folder)
            except Exception as error:
                found = Failed(error)
            folder.mkdir(parents=True, exist_ok=True)
            result.write_bytes(pickle.dumps(found))
    found = pickle.loads(result.read_bytes())
    if isinstance(found, Failed):
        raise found.error
    return found


def gather(folder: Path, jobs: dict) -> dict:
    """Results of named jobs, each made once a session, side by side on this worker's share of cores."""
    found = {}

    # jobs another worker holds are passed over first, so two workers that ask at once share them out
    for wait in (False, True):
        waiting = [name for name in jobs if name not in found]

        def take(name):
            try:
                return name, once(folder / name, jobs[name], wait), None
            except Exception as error:
                return name, None, error

        with ThreadPoolExecutor(max_workers=ngspice.workers(len(waiting) or 1)) as pool:
            for name, result, error in pool.map(take, waiting):
                if error is not None:
                    raise error
                if result is not None:
                    found[name] = result
    return found


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The build folder after the design has been built once this session."""

    def build(folder):
        real = design.sized

        # the build's own sizing is kept for the tests, so the design is sized once a session
        def kept(*args, **kwargs):
            found = real(*args, **kwargs)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "sized.pickle").write_bytes(pickle.dumps(found))
            return found

        # every study waits for the build, so its sweeps take all the cores, beside at most one ngspice
        # run of each worker busy with a module that does not wait
        with pytest.MonkeyPatch.context() as patch:
            patch.setenv("PYTEST_XDIST_WORKER_COUNT", "1")
            patch.setattr(design, "sized", kept)
            cli.build(DESIGN, BUILD)
        if not (folder / "sized.pickle").exists():
            raise RuntimeError("the build did not size the design through design.sized")
        return BUILD

    return once(session_folder(tmp_path_factory) / "built", build)


@pytest.fixture(scope="module", autouse=True)
def after_the_build(request):
    # a module off the list may read the build's caches, or make them in place, so it starts after the build
    if request.path.name not in BUILD_FREE:
        request.getfixturevalue("built")


@pytest.fixture(scope="module")
def sized_design(built, tmp_path_factory):
    """Every size of the design as the session's build took them, a fresh copy for each module."""
    return pickle.loads((session_folder(tmp_path_factory) / "built" / "sized.pickle").read_bytes())


class BenchRun:
    """One corner's run of the mixer_hd3 bench, raising its simulation error when it failed."""

    def __init__(self, folder: Path, hd3_db: float | None = None, error: ngspice.SimulationError | None = None):
        self._folder, self._hd3_db, self.error = folder, hd3_db, error

    @property
    def folder(self) -> Path:
        if self.error is not None:
            raise self.error
        return self._folder

    @property
    def hd3_db(self) -> float:
        if self.error is not None:
            raise self.error
        return self._hd3_db


@pytest.fixture(scope="session")
def bench_runs(built, tmp_path_factory):
    """The mixer_hd3 bench as built at every corner, for the studies that compare against it."""
    inputs = spec.load(DESIGN)
    sizes = pickle.loads((session_folder(tmp_path_factory) / "built" / "sized.pickle").read_bytes())["mixer"]

    def job(name):
        def run(folder):
            try:
                return BenchRun(folder, transient.mixer_hd3(inputs, sizes, kit.corner(name), folder))
            except ngspice.SimulationError as error:
                return BenchRun(folder, error=error)
        return run

    return gather(session_folder(tmp_path_factory) / "bench_runs", {item.name: job(item.name) for item in kit.corners()})
