"""The spec table is consistent with itself and with the hand analysis; planted
inconsistencies are caught."""
import copy
import os

import pytest
import yaml

from conftest import ROOT
from purse import spec as specmod

SPEC = os.path.join(ROOT, "spec", "purse_sup3v3.yaml")
MISSION_ROWS = {  # the rows the mission names and milestone 1 requires
    "trip_accuracy", "hysteresis", "iq_3v3", "ramp_rise_fast", "ramp_rise_slow",
    "glitch_filter_time", "fingerprint_bits", "trip_fall", "trip_rise", "vce_max",
    "vdd_rst_hold", "reset_stretch", "enrol_time", "hd_inter", "hd_repeat", "bit_bias"}


@pytest.fixture
def spec():
    return specmod.load(SPEC)


def test_spec_is_consistent(spec):
    assert specmod.consistency_errors(spec, ROOT) == []


def test_required_rows_present(spec):
    assert MISSION_ROWS <= set(spec["rows"])


def test_mission_limits_held(spec):
    r = spec["rows"]
    assert r["vce_max"]["max"] <= 1.2
    assert r["vdd_rst_hold"]["max"] <= 0.8
    assert r["fingerprint_bits"]["min"] >= 80
    assert r["hd_repeat"]["max"] <= 2.0
    assert r["hd_inter"]["min"] >= 47 and r["hd_inter"]["max"] <= 53
    assert r["iq_run_3v3"]["max"] <= 2.0
    assert r["ramp_rise_fast"]["max"] == 10
    assert r["ramp_rise_slow"]["min"] == 100


HELD = os.path.join(ROOT, "tests", "cases", "spec_limits_held.yaml")


def load_held(path=HELD):
    """Rows of the held limits: {row: {min, max, corner_limits?}}; ValueError when the file
    is missing, not YAML, or a row lacks a side."""
    if not os.path.isfile(path):
        raise ValueError(f"held limits not found: {path}")
    try:
        rows = (yaml.safe_load(open(path)) or {}).get("rows")
    except yaml.YAMLError as e:
        raise ValueError(f"{path}: not valid YAML: {e}") from None
    if not isinstance(rows, dict) or not rows:
        raise ValueError(f"{path}: needs a 'rows' mapping")
    for name, r in rows.items():
        if not isinstance(r, dict) or not {"min", "max"} <= set(r) or set(r) - {"min", "max", "corner_limits"}:
            raise ValueError(f"{path}: row {name}: needs min and max (and corner_limits), got {r!r}")
    return rows


def limit_problems(spec, held):
    """Every limit the spec holds is at least as tight as the held one, at every corner of
    the row and every corner either side overrides: a min never lowered, a max never
    raised, no limit removed. Every spec row is held. A tightening passes."""
    out = []
    for name, h in held.items():
        r = spec["rows"].get(name)
        if r is None:
            out.append(f"{name}: held row removed from the spec")
            continue
        corners = set(r["corners"]) | set(r["optional_corners"] or []) | set(r.get("corner_limits") or {}) \
            | set(h.get("corner_limits") or {})
        for c in sorted(corners):
            (hlo, hhi), (lo, hi) = specmod.limits(h, c), specmod.limits(r, c)
            if hlo is not None and (lo is None or lo < hlo):
                out.append(f"{name}@{c}.min: {hlo} -> {lo}: eased (a min may only rise)")
            if hhi is not None and (hi is None or hi > hhi):
                out.append(f"{name}@{c}.max: {hhi} -> {hi}: eased (a max may only fall)")
    out += [f"{name}: not in {os.path.relpath(HELD, ROOT)} (a row is held from the change that adds it)"
            for name in spec["rows"] if name not in held]
    return out


def test_no_limit_eased(spec):
    assert limit_problems(spec, load_held()) == []
    r = spec["rows"]
    assert (r["trip_fall"]["min"], r["trip_fall"]["max"]) == (2.9775, 3.0225)
    assert (r["trip_rise"]["min"], r["trip_rise"]["max"]) == (3.0575, 3.1225)
    assert (r["trip_accuracy"]["min"], r["trip_accuracy"]["max"]) == (-0.75, 0.75)


@pytest.mark.parametrize("edit,word", [
    (lambda r: r["trip_accuracy"].update(max=0.7501), "trip_accuracy@mos_ff.max: 0.75 -> 0.7501: eased"),
    (lambda r: r["trip_accuracy"].update(min=-0.7501), "trip_accuracy@mos_ff.min: -0.75 -> -0.7501: eased"),
    (lambda r: r["ramp_rise_slow"].update(min=99.99), "ramp_rise_slow@mos_ff.min: 100 -> 99.99: eased"),
    (lambda r: r["hysteresis"].update(max=None), "hysteresis@mos_ff.max: 100 -> None: eased"),
    (lambda r: r["iq_3v3"]["corner_limits"]["mos_ff"].update(max=3.001), "iq_3v3@mos_ff.max: 3.0 -> 3.001"),
    (lambda r: r["iq_3v6"].update(corner_limits={"mos_ss": {"max": 1.71, "reason": "a looser override"},
                                                  "mos_ff": {"max": 3.4, "reason": "as held"}}),
     "iq_3v6@mos_ss.max: 1.7 -> 1.71"),
    (lambda r: r.pop("bit_bias"), "bit_bias: held row removed"),
    (lambda r: r.update(new_row=dict(r["hysteresis"])), "new_row: not in"),
])
def test_eased_limit_caught(spec, edit, word):
    """Just past each side, an override loosened or added looser at another corner, a limit
    removed, a row removed, a row not held: each one problem, the rest of the spec clean."""
    bad = copy.deepcopy(spec)
    edit(bad["rows"])
    probs = limit_problems(bad, load_held())
    assert probs and all(word.split(":")[0].split("@")[0] in p for p in probs), probs
    assert any(p.startswith(word) for p in probs), probs


def test_tightening_passes(spec):
    """A spec tighter than the held limits passes: mins raised, maxes lowered, an override
    lowered, a limit added where none was held."""
    ok = copy.deepcopy(spec)
    r = ok["rows"]
    r["trip_accuracy"].update(min=-0.74, max=0.74)
    r["ramp_rise_slow"].update(min=101)
    r["iq_3v3"]["corner_limits"]["mos_ff"]["max"] = 2.9
    r["glitch_filter_time"].update(min=2.5, max=19)
    r["enrol_time"].update(min=1.0)                       # a limit added where none was held
    assert limit_problems(ok, load_held()) == []


@pytest.mark.parametrize("text,word", [
    (None, "not found"),
    ("rows: [1, 2\n", "not valid YAML"),
    ("rows: {}\n", "needs a 'rows' mapping"),
    ("rows:\n  trip_fall: {min: 2.9775}\n", "needs min and max"),
])
def test_held_limits_file_garbled(tmp_path, text, word):
    p = tmp_path / "held.yaml"
    if text is not None:
        p.write_text(text)
    with pytest.raises(ValueError, match=word):
        load_held(str(p))


def test_trip_rows_agree_with_each_other(spec):
    r = spec["rows"]
    nominal = r["trip_fall"]["typ"]
    acc = r["trip_accuracy"]
    assert r["trip_fall"]["min"] == pytest.approx(nominal * (1 + acc["min"] / 100))
    assert r["trip_fall"]["max"] == pytest.approx(nominal * (1 + acc["max"] / 100))
    h = r["hysteresis"]
    assert r["trip_rise"]["min"] == pytest.approx(r["trip_fall"]["min"] + h["min"] / 1000)
    assert r["trip_rise"]["max"] == pytest.approx(r["trip_fall"]["max"] + h["max"] / 1000)
    assert r["trip_rise"]["typ"] == pytest.approx(nominal + h["typ"] / 1000)
    assert r["enrol_time"]["max"] < r["reset_stretch"]["min"]   # enrolment runs inside the stretch


def test_paper_figures_beside_puf_rows(spec):
    r = spec["rows"]
    assert "80" in r["fingerprint_bits"]["paper"]
    assert "1.91" in r["hd_repeat"]["paper"]
    assert "50.42" in r["hd_inter"]["paper"]
    papers = [x["paper"] for x in r.values() if x["paper"]]
    assert len(papers) == 4 and all('"Exploiting Weak PUFs from Data Converter Non-Linearity"' in x and
                                    ("Table" in x or "section" in x) for x in papers), papers


@pytest.mark.parametrize("mutate,msg", [
    (lambda s: s["rows"]["hysteresis"].update(typ=120), "min <= typ <= max"),
    (lambda s: s["rows"]["hysteresis"].update(unit="mv"), "unit 'mv'"),
    (lambda s: s["rows"]["hysteresis"].update(derivation="H99"), "H99 has no anchor"),
    (lambda s: s["rows"]["hysteresis"].update(corners=["mos_xx"]), "unknown corner mos_xx"),
    (lambda s: s["rows"]["hysteresis"].update(revised="yes"), "written reason"),
    (lambda s: s["rows"]["hysteresis"].update(resolution=0), "resolution must be a positive number"),
    (lambda s: s["rows"]["hysteresis"].pop("resolution"), "missing ['resolution']"),
    (lambda s: s["rows"]["hysteresis"].update(aim="old field name"), "unknown keys ['aim']"),
    (lambda s: s["rows"]["hysteresis"].pop("conditions"), "missing ['conditions']"),
    (lambda s: s["corners"]["mos_ss"].update(hbt="hbt_slow"), "not a kit section"),
    (lambda s: s["rows"]["iq_3v3"]["corner_limits"]["mos_ff"].pop("reason"), "without a reason"),
    (lambda s: s["corners"].pop("mos_ff") and s["rows"]["iq_3v3"].pop("corner_limits"), "two extreme corners"),
])
def test_planted_inconsistency_caught(spec, mutate, msg):
    bad = copy.deepcopy(spec)
    mutate(bad)
    errs = specmod.consistency_errors(bad, ROOT)
    assert any(msg in e for e in errs), errs


def test_bad_spec_file_reported(tmp_path):
    p = tmp_path / "s.yaml"
    p.write_text("rows: [1, 2\n")
    with pytest.raises(specmod.SpecError, match="not valid YAML"):
        specmod.load(str(p))
    with pytest.raises(specmod.SpecError, match="not found"):
        specmod.load(str(tmp_path / "none.yaml"))
