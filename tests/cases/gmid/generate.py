"""Writes the damaged and mismatched gm/ID tables of tests/test_gmid.py into a folder."""
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from jolif import gmid  # noqa: E402


def write(folder: Path, small_table, corner) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    good = gmid.save(small_table(corner=corner), folder / "nfet_tt.npz")
    gmid.save(small_table(device=gmid.PFET, corner=corner), folder / "pfet_tt.npz")
    gmid.save(small_table(corner=dataclasses.replace(corner, name="ss_hot", process="ss")), folder / "nfet_ss_hot.npz")
    gmid.save(small_table(corner=dataclasses.replace(corner, vdd=3.0)), folder / "nfet_tt_other_supply.npz")
    gmid.save(small_table(corner=corner, version=gmid.FORMAT + 1), folder / "wrong_version.npz")

    data = good.read_bytes()
    (folder / "truncated.npz").write_bytes(data[:len(data) // 2])
    middle = len(data) // 2
    (folder / "garbled.npz").write_bytes(data[:middle] + bytes(byte ^ 0x5A for byte in data[middle:middle + 64])
                                         + data[middle + 64:])
    (folder / "not_a_table.npz").write_text("written by tests/cases/gmid/generate.py\n")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from test_gmid import CASE_CORNER, small_table
    write(Path(sys.argv[1]), small_table, CASE_CORNER)
