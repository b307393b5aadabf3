"""The order the campaign's pool starts its benches in: the longest first (purse.campaign.COST)."""
import os

import pytest

from purse import campaign


@pytest.mark.parametrize("first", ["long", "short"])
def test_longer_bench_starts_first_in_either_order(first):
    long_, short = "/x/supply_rise_mos_ff.json", "/x/die003.json"
    given = [long_, short] if first == "long" else [short, long_]
    assert sorted(given, key=campaign._rank) == [long_, short]
    assert campaign._cost(long_) > campaign._cost(short) > 0


def test_the_longest_label_start_names_the_cost():
    assert campaign._cost("/x/supply_rise_mos_ff.json") == campaign.COST["supply_rise_mos_ff"]
    assert campaign._cost("/x/supply_rise_mos_ss.json") == campaign.COST["supply_rise"]
    assert campaign._cost("/x/full_mos_ss.json") > campaign._cost("/x/full_mos_tt.json")
    assert campaign._cost(os.path.join("/f", "clean", "results.json")) == campaign.COST["fault clean"]
    assert campaign._cost("/x/unknown_kind.json") == 0


@pytest.fixture
def every_bench(tmp_path, monkeypatch):
    """campaign.tasks with nothing fresh and the dies' folder empty (tasks() removes stale die files)."""
    monkeypatch.setattr(campaign, "fresh", lambda p: False)
    monkeypatch.setattr(campaign.bench_mc, "die_dir", lambda seed: str(tmp_path))
    return campaign.tasks


def test_every_short_bench_has_a_cost_and_the_enrolment_starts_first(every_bench):
    t = sorted(every_bench(False), key=lambda x: campaign._rank(x[0]))
    assert sum(os.path.basename(p).startswith("die") for p, _, _ in t) == campaign.MC_DIES["short"]
    assert all(campaign._cost(p) > 0 for p, _, _ in t), [campaign._label(p) for p, _, _ in t if not campaign._cost(p)]
    assert os.path.basename(t[0][0]).startswith("enrol_cosim")


def test_full_form_starts_its_rise_and_stretch_benches_first(every_bench):
    t = sorted(every_bench(True), key=lambda x: campaign._rank(x[0], True))
    heads = [os.path.basename(p).rsplit("_", 2)[0] for p, _, _ in t[:10]]
    assert heads == ["supply_rise"] * 5 + ["supply_stretch"] * 5, heads
