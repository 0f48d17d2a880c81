import pytest

from jolif import ngspice


@pytest.fixture
def two_cores(monkeypatch):
    monkeypatch.setattr(ngspice.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(ngspice.os, "cpu_count", lambda: 8)
    monkeypatch.delenv("PYTEST_XDIST_WORKER_COUNT", raising=False)
    return monkeypatch


def test_workers_follow_the_cores_the_process_may_use(two_cores):
    assert ngspice.workers(8) == 2


@pytest.mark.parametrize("runs, expected", [(1, 1), (2, 2), (3, 2), (0, 1)])
def test_workers_never_exceed_the_runs_nor_the_cores(two_cores, runs, expected):
    assert ngspice.workers(runs) == expected


@pytest.mark.parametrize("processes, expected", [("1", 2), ("2", 1), ("3", 1)])
def test_workers_share_the_cores_among_xdist_processes(two_cores, processes, expected):
    two_cores.setenv("PYTEST_XDIST_WORKER_COUNT", processes)
    assert ngspice.workers(8) == expected


@pytest.mark.parametrize("processes", ["", "two", "0", "-1"])
def test_garbled_xdist_count_fails(two_cores, processes):
    two_cores.setenv("PYTEST_XDIST_WORKER_COUNT", processes)
    with pytest.raises(ValueError):
        ngspice.workers(8)
