import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from jolif import kit, measure, mixer, netlist, ngspice, spec, transient

DESIGN = kit.ROOT / "designs" / "ifsdm.toml"

# LO edge and gap of each drive, in seconds
DRIVES = {"slow": (0.1e-9, 0.2e-9), "ideal": (20e-12, 20e-12)}


@pytest.fixture(scope="module")
def lo_edges(sized_design, bench_runs, tmp_path_factory):
    inputs = spec.load(DESIGN)
    sizes = sized_design["mixer"]
    folder = tmp_path_factory.mktemp("lo_edges")

    # a drive with the bench's own edges is the bench itself, run once a session
    def run(job):
        corner, name = job
        edge, gap = DRIVES[name]
        if (edge, gap) == (netlist.LO_EDGE, netlist.LO_GAP):
            where, hd3 = bench_runs[corner].folder, bench_runs[corner].hd3_db
        else:
            where = folder / f"{corner}_{name}"
            hd3 = transient.mixer_hd3(inputs, sizes, kit.corner(corner), where, lo_edge=edge, lo_gap=gap)
        fundamental, _ = measure.run_levels(where)
        return job, {"edge_s": edge, "gap_s": gap, "hd3_db": hd3, "fundamental_db": fundamental}

    jobs = [(corner.name, name) for corner in kit.corners() for name in DRIVES]
    with ThreadPoolExecutor(max_workers=ngspice.workers(len(jobs))) as pool:
        figures = dict(pool.map(run, jobs))

    report = {"switch_w_um": sizes["switch"]["w"], "resistor_l_um": sizes["resistor"]["l"]}
    for (corner, name), item in figures.items():
        report.setdefault(corner, {})[name] = {key: round(value, 2) if key.endswith("_db") else value
                                               for key, value in item.items()}
    path = kit.ROOT / "build" / "mixer" / "lo_edges.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2) + "\n")
    return figures


# at ss_hot the slow drive reads no worse than the ideal one, while the static term of the
# switch is largest there; at tt and ff_cold the edge term stands well above the static one
LISTED_MISS = pytest.mark.xfail(reason="listed miss miss:test:lo_edge_term_at_ss_hot", raises=AssertionError,
                                strict=True)


@pytest.mark.parametrize("corner", ["tt", pytest.param("ss_hot", marks=LISTED_MISS), "ff_cold"])
def test_lo_edge_term(lo_edges, corner):
    slow, ideal = lo_edges[(corner, "slow")]["hd3_db"], lo_edges[(corner, "ideal")]["hd3_db"]
    assert slow >= ideal + 3.0, (corner, slow, ideal)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("name", list(DRIVES))
def test_lo_edge_runs_keep_the_fundamental(lo_edges, corner, name):
    assert abs(lo_edges[(corner, name)]["fundamental_db"]) <= measure.FUNDAMENTAL_LIMIT_DB
