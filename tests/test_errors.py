import importlib
import inspect
import os
import pkgutil
import subprocess
import sys

import pytest

import jolif
from jolif import cli, design, kit
from jolif.errors import JolifError
from jolif.measure import MeasureError

CASES = kit.ROOT / "tests" / "cases" / "spec"

STAGE_ERRORS = [
    ("jolif.spec", "SpecError"), ("jolif.gmid", "GmidError"), ("jolif.ntf", "NtfError"), ("jolif.loop", "LoopError"),
    ("jolif.mixer", "MixerError"), ("jolif.sizing", "SizingError"), ("jolif.int1", "Int1Error"),
    ("jolif.rules", "RuleError"), ("jolif.geometry", "LayoutError"), ("jolif.kit", "KitError"),
    ("jolif.ngspice", "SimulationError"), ("jolif.opamp1", "OpampError"), ("jolif.proxy", "ProxyError"),
    ("jolif.measure", "MeasureError"), ("jolif.noise", "NoiseError"), ("jolif.layout.guard_rings", "GuardRingError"),
]


def package_errors() -> dict:
    """Every exception class defined in a module of the package, by its dotted name."""
    found = {}
    for info in pkgutil.walk_packages(jolif.__path__, "jolif."):
        # importing the entry point would run the command line
        if info.name == "jolif.__main__":
            continue
        module = importlib.import_module(info.name)
        for name, item in vars(module).items():
            if inspect.isclass(item) and issubclass(item, BaseException) and item.__module__ == module.__name__:
                found[f"{module.__name__}.{name}"] = item
    return found


@pytest.mark.parametrize("module, name", STAGE_ERRORS)
def test_stage_error_derives_from_the_base(module, name):
    assert issubclass(getattr(importlib.import_module(module), name), JolifError)


def test_every_error_of_the_package_derives_from_the_base():
    found = package_errors()
    assert {f"{module}.{name}" for module, name in STAGE_ERRORS} <= set(found)
    assert [name for name, item in found.items() if not issubclass(item, JolifError)] == []


def test_errors_that_were_value_errors_stay_so():
    for module, name in [("jolif.spec", "SpecError"), ("jolif.rules", "RuleError"), ("jolif.geometry", "LayoutError"),
                         ("jolif.measure", "MeasureError"), ("jolif.noise", "NoiseError"),
                         ("jolif.layout.guard_rings", "GuardRingError")]:
        assert issubclass(getattr(importlib.import_module(module), name), ValueError)


def run_build(design_path, out, environment=None):
    return subprocess.run([sys.executable, "-m", "jolif", "build", str(design_path), "--out", str(out)],
                          cwd=kit.ROOT, capture_output=True, text=True, timeout=120,
                          env=os.environ if environment is None else environment)


def test_bad_design_exits_2_with_the_message(tmp_path):
    done = run_build(CASES / "wrong_unit.toml", tmp_path / "build")
    assert done.returncode == 2
    assert done.stderr.startswith("jolif: ") and "signal.bandwidth" in done.stderr
    assert "Traceback" not in done.stderr


def test_kit_error_of_a_later_stage_exits_2(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = run_build(kit.ROOT / "designs" / "ifsdm.toml", tmp_path / "build", environment)
    assert done.returncode == 2
    assert done.stderr == "jolif: PDK_ROOT is not set\n"


def test_stage_error_outside_the_old_list_exits_2(monkeypatch, tmp_path, capsys):
    def garbled(path):
        raise MeasureError("a garbled measurement")

    monkeypatch.setattr(design, "declared", garbled)
    assert cli.main(["build", str(CASES / "wrong_unit.toml"), "--out", str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err == "jolif: a garbled measurement\n"


def test_other_errors_are_not_caught(monkeypatch, tmp_path):
    def broken(path):
        raise TypeError("a fault of the tool itself")

    monkeypatch.setattr(design, "declared", broken)
    with pytest.raises(TypeError, match="a fault of the tool itself"):
        cli.main(["build", str(CASES / "wrong_unit.toml"), "--out", str(tmp_path / "build")])
