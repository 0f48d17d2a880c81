import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from jolif import kit, measure, mixer, ngspice, spec, transient

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"

# LO edge and gap of each drive, in seconds
DRIVES = {"slow": (0.1e-9, 0.2e-9), "ideal": (20e-12, 20e-12)}


@pytest.fixture(scope="module")
def lo_edges(tmp_path_factory):
    inputs = spec.load(DESIGN)
    sizes = mixer.size(inputs)
    corner = kit.corner("ss_hot")
    folder = tmp_path_factory.mktemp("lo_edges")

    def run(name):
        edge, gap = DRIVES[name]
        hd3 = transient.mixer_hd3(inputs, sizes, corner, folder / name, lo_edge=edge, lo_gap=gap)
        fundamental, _ = measure.run_levels(folder / name)
        return name, {"edge_s": edge, "gap_s": gap, "hd3_db": hd3, "fundamental_db": fundamental}

    with ThreadPoolExecutor(max_workers=ngspice.workers(len(DRIVES))) as pool:
        figures = dict(pool.map(run, DRIVES))

    report = {"corner": corner.name, "switch_w_um": sizes["switch"]["w"], "resistor_l_um": sizes["resistor"]["l"]}
    for name, item in figures.items():
        report[name] = {key: round(value, 2) if key.endswith("_db") else value for key, value in item.items()}
    path = kit.ROOT / "build" / "mixer" / "lo_edges.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2) + "\n")
    return figures


# on the present cell the slow drive reads no worse than the ideal one at ss_hot, so the
# term seen with 4 um switches and 50 kohm resistors is not reproduced here
LISTED_MISS = pytest.mark.xfail(reason="listed miss miss:test:lo_edge_term_at_ss_hot", raises=AssertionError,
                                strict=True)


@LISTED_MISS
def test_lo_edge_term_at_ss_hot(lo_edges):
    assert lo_edges["slow"]["hd3_db"] >= lo_edges["ideal"]["hd3_db"] + 3.0, lo_edges


@pytest.mark.parametrize("name", list(DRIVES))
def test_lo_edge_runs_keep_the_fundamental(lo_edges, name):
    assert abs(lo_edges[name]["fundamental_db"]) <= measure.FUNDAMENTAL_LIMIT_DB
