"""The controller's census and the per-cell method against the hardened netlist of this build
(build/ctrl_flow/out, `make ctrl-flow`; `make test` builds it before this file runs): the census
view the benches load vddl with is this build's, cell type by cell type; and the per-cell sum
(purse.stdcell_leak) agrees within 10 % with a whole-netlist run of a connected slice of 60
cells of that netlist at mos_tt, mos_ss and mos_ff. Needs ngspice and the IHP kit."""
import json
import os

import pytest

from purse import bench_full, spec as specmod, stdcell_leak as sl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CDL = os.path.join(ROOT, "build", "ctrl_flow", "out", "purse_sup3v3_ctrl.cdl")
SLICE_CELLS = 60
SLICE_SEED = 1
TOLERANCE = 0.10


@pytest.fixture(scope="module")
def build_census():
    if not os.path.isfile(CDL):
        pytest.fail(f"{CDL} not found: run `make ctrl-flow` (make test builds it)")
    return sl.census(CDL)


def census_diff(view, build):
    """Cell types whose count differs between the census view and a build's (one line each)."""
    return [f"{c}: view {view.get(c, 0)}, build {build.get(c, 0)}"
            for c in sorted(set(view) | set(build)) if view.get(c, 0) != build.get(c, 0)]


def test_census_view_is_this_builds(build_census):
    """The view (blocks/purse_sup3v3/views/purse_sup3v3_ctrl_cells.json) holds this build's cell
    types and counts: a change of the controller or its flow that moves a count fails here until
    the view is written again (python -m purse.stdcell_leak census <CDL> --out <view>)."""
    view = sl.read_census(bench_full.CENSUS)
    assert census_diff(view, build_census) == []
    assert build_census.get("sg13g2_dfrbpq_1", 0) > 0 and build_census.get("sg13g2_decap_8", 0) > 0


@pytest.mark.parametrize("where", ["first", "last"])
def test_census_diff_names_a_single_count_off(build_census, where):
    """One cell type's count off by one (the first or the last of the view), the rest equal: the
    comparison names that type alone; a type missing from the build is named too."""
    view = dict(build_census)
    c = sorted(view)[0 if where == "first" else -1]
    view[c] += 1
    assert census_diff(view, build_census) == [f"{c}: view {view[c]}, build {build_census[c]}"]
    view = dict(build_census, sg13g2_nokit_1=1)
    assert census_diff(view, build_census) == ["sg13g2_nokit_1: view 1, build 0"]


def test_census_of_a_garbled_cdl_fails(tmp_path):
    """The build's CDL cut after its header, or with a cell renamed: an error, never a census."""
    text = open(CDL).read()
    cut = tmp_path / "cut.cdl"
    cut.write_text(text[: text.index("\nX") + 1] + ".ENDS\n")
    with pytest.raises(sl.LeakError, match="no instance"):
        sl.census(str(cut))
    bad = tmp_path / "bad.cdl"
    bad.write_text(text.replace("sg13g2_nand2_1", "sg13g2_nokit_1", 1))
    with pytest.raises(sl.LeakError, match="not a cell"):
        sl.census(str(bad))


@pytest.mark.parametrize("corner_name", ["mos_tt", "mos_ss", "mos_ff"])
def test_per_cell_sum_agrees_with_a_whole_slice(build_census, corner_name, tmp_path):
    """A slice of 60 connected logic cells of this build's netlist (flip-flops among them) run
    whole on one supply; each cell's state read from that run and looked up in a table of the
    census's table (the benches' own, bench_full.LEAK_CACHE, made here when the campaign has not
    made it yet): the sum within 10 % of the run's current."""
    corner = specmod.load(bench_full.SPEC)["corners"][corner_name]
    sl_cells = sl.pick_slice(sl.instances(CDL), SLICE_CELLS, SLICE_SEED)
    assert any("dfrbpq" in c for _, _, c in sl_cells)
    tab = sl.cached_table(corner_name, corner, sl.read_census(bench_full.CENSUS), bench_full.LEAK_CACHE)
    run, pred, kinds = sl.slice_check(CDL, corner, tab, str(tmp_path / "slice"), SLICE_CELLS, SLICE_SEED)
    assert sum(kinds.values()) == SLICE_CELLS
    print(f"{corner_name}: slice {run * 1e9:.4f} nA, per-cell {pred * 1e9:.4f} nA ({kinds})")
    assert run > 0 and abs(pred / run - 1) <= TOLERANCE, (run, pred)
