import json
import shutil
import subprocess
import sys
from pathlib import Path

from jolif import kit

FAULT = kit.ROOT / "tests" / "faults" / "mixer_quarter_width.patch"
COPIED = ("jolif", "templates", "designs", "signoff", "benches")


def copy_project(target: Path, built: Path) -> None:
    for name in COPIED:
        shutil.copytree(kit.ROOT / name, target / name, ignore=shutil.ignore_patterns("__pycache__"))

    # signoff copies the build with the project, so the loop synthesis and the gm/ID tables are
    # reused from their caches as there, each only while its record matches
    (target / "build" / "loop").mkdir(parents=True)
    shutil.copyfile(built / "loop" / "synthesis.json", target / "build" / "loop" / "synthesis.json")
    (target / "build" / "gmid").mkdir()
    for table in (built / "gmid").glob("*.npz"):
        shutil.copyfile(table, target / "build" / "gmid" / table.name)


def build(root: Path) -> None:
    subprocess.run([sys.executable, "-m", "jolif", "build", "designs/ifsdm.toml"], cwd=root, check=True,
                   capture_output=True, text=True)


def test_quarter_width_fault_leaves_bench_decks_alone(built, tmp_path):
    # the session's build of the unchanged project is the clean side
    clean = built.parent
    faulty = tmp_path / "faulty"
    copy_project(faulty, built)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=faulty, check=True, capture_output=True)
    build(faulty)

    decks = sorted(path.name for path in (clean / "build" / "benches").glob("*.sp"))
    assert decks == ["mixer_hd3.sp"]
    for name in decks:
        assert (clean / "build" / "benches" / name).read_bytes() == (faulty / "build" / "benches" / name).read_bytes()

    # the patch reaches the sizing output, the cell netlist and the layout
    width = json.loads((clean / "build" / "mixer" / "sizing.json").read_text())["switch"]["w"]
    quarter = json.loads((faulty / "build" / "mixer" / "sizing.json").read_text())["switch"]["w"]
    assert quarter == round(round(width / 4 / 0.005) * 0.005, 3)
    assert f"w={quarter:g} " in (faulty / "build" / "spice" / "ifsdm_mixer.spice").read_text()
    assert (clean / "build" / "gds" / "ifsdm_mixer.gds").read_bytes() != (faulty / "build" / "gds" / "ifsdm_mixer.gds").read_bytes()

