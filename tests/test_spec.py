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
        doc = yaml.safe_load(open(path))
    except yaml.YAMLError as e:
        raise ValueError(f"{path}: not valid YAML: {e}") from None
    rows = doc.get("rows") if isinstance(doc, dict) else None
    if not isinstance(rows, dict) or not rows:
        raise ValueError(f"{path}: needs a 'rows' mapping")
    if set(doc) != {"rows"}:             # a second, misspelt section would hold limits nobody reads
        raise ValueError(f"{path}: unknown section(s) {sorted(set(doc) - {'rows'})}")
    num = lambda x: x is None or (isinstance(x, (int, float)) and not isinstance(x, bool))
    for name, r in rows.items():
        if not isinstance(r, dict) or not {"min", "max"} <= set(r) or set(r) - {"min", "max", "corner_limits"}:
            raise ValueError(f"{path}: row {name}: needs min and max (and corner_limits), got {r!r}")
        over = r.get("corner_limits") or {}
        if not isinstance(over, dict) or any(not isinstance(o, dict) or set(o) - {"min", "max"} for o in over.values()):
            raise ValueError(f"{path}: row {name}: corner_limits must map corners to min/max, got {over!r}")
        if not all(num(x) for x in [r["min"], r["max"]] + [x for o in over.values() for x in o.values()]):
            raise ValueError(f"{path}: row {name}: a limit is not a number or null: {r!r}")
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
            # written as "not tighter" so that a NaN limit (which compares false) counts as eased
            if hlo is not None and (lo is None or not lo >= hlo):
                out.append(f"{name}@{c}.min: {hlo} -> {lo}: eased (a min may only rise)")
            if hhi is not None and (hi is None or not hi <= hhi):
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
    (lambda r: r["hysteresis"].update(max=float("nan")), "hysteresis@mos_ff.max: 100 -> nan: eased"),
    (lambda r: r["ramp_rise_slow"].update(min=float("nan")), "ramp_rise_slow@mos_ff.min: 100 -> nan: eased"),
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


# ---- issue 32: each side of a held limit at one corner, garbled held limits and spec files

@pytest.mark.parametrize("row,corner,side,past,at", [
    ("hysteresis", "mos_ss", "min", 79.5, 80), ("hysteresis", "mos_ss", "max", 100.5, 100),
    ("iq_3v3", "mos_ff", "max", 3.01, 3.0), ("trip_accuracy", "mc_die", "min", -0.77, -0.75),
    ("good_rise_vdd", "mos_tt", "min", 3.01, 3.02), ("vce_max", "mos_ff", "max", 1.205, 1.2),
])
def test_one_corner_eased_among_many(spec, row, corner, side, past, at):
    """One corner's override eased one resolution step past the held limit, on either side,
    the row's other corners as held: that corner alone is reported. The override exactly at
    the held limit passes."""
    for v, want in ((past, [f"{row}@{corner}.{side}"]), (at, [])):
        s = copy.deepcopy(spec)
        r = s["rows"][row]
        r["corner_limits"] = dict(r.get("corner_limits") or {})
        r["corner_limits"][corner] = dict(r["corner_limits"].get(corner) or {}, **{side: v, "reason": "planted"})
        probs = limit_problems(s, load_held())
        assert [p.split(":")[0] for p in probs] == want, probs


@pytest.mark.parametrize("text,word", [
    ("", "needs a 'rows' mapping"),                                       # empty file
    ("rows:\n  trip_fall: {min: 2.9775, max: 3.02", "not valid YAML"),    # truncated
    ("rows:\n  trip_fall: {min: 2.9775, max: 3.0225}\nrowz:\n  hysteresis: {min: 81, max: 99}\n", "unknown section"),
    ("rows:\n  trip_fall: {min: 2.9775, max: 3.0225, typ: 3.0}\n", "needs min and max"),     # unknown field
    ("rows:\n  trip_fall: {min: '2.9775', max: 3.0225}\n", "not a number"),
    ("rows:\n  trip_fall: {min: 2.9775, max: true}\n", "not a number"),
    ("rows:\n  iq_3v3: {min: null, max: 1.5, corner_limits: {mos_ff: {max: '3.0'}}}\n", "not a number"),
    ("rows:\n  iq_3v3: {min: null, max: 1.5, corner_limits: {mos_ff: {maks: 3.0}}}\n", "corner_limits must map"),
    ("- trip_fall\n", "needs a 'rows' mapping"),
])
def test_held_limits_file_garbled_more(tmp_path, text, word):
    p = tmp_path / "held.yaml"
    p.write_text(text)
    with pytest.raises(ValueError, match=word):
        load_held(str(p))


def test_held_limits_truncated_anywhere_fails(spec, tmp_path):
    """The held-limits file cut at any line: it is refused, or a row it no longer holds is
    reported (a spec row must be held), never a clean pass."""
    lines = open(HELD).read().splitlines(keepends=True)
    first = next(i for i, l in enumerate(lines) if l.startswith("rows:"))
    for n in range(first, len(lines) - 1):
        p = tmp_path / "held.yaml"
        p.write_text("".join(lines[:n + 1]))
        try:
            probs = limit_problems(spec, load_held(str(p)))
        except ValueError:
            continue
        assert probs, n


def spec_problems(path):
    """Everything the spec gate reports on a spec file: a load error, or the consistency
    errors and the eased limits."""
    try:
        s = specmod.load(path)
    except specmod.SpecError as e:
        return [str(e)]
    try:
        return specmod.consistency_errors(s, ROOT) + limit_problems(s, load_held())
    except (KeyError, TypeError, AttributeError) as e:     # a crash is a failure too, never a pass
        return [f"crash: {e!r}"]


def test_spec_file_truncated_anywhere_fails(tmp_path):
    """The spec file cut at twenty points through it: each cut fails the spec gate (not YAML,
    a row missing a key, or a row the held limits hold gone); the whole file passes."""
    text = open(SPEC).read()
    assert spec_problems(SPEC) == []
    for k in range(1, 21):
        p = tmp_path / "s.yaml"
        p.write_text(text[:len(text) * k // 21])
        assert spec_problems(str(p)), k


@pytest.mark.parametrize("text,msg", [
    ("", "needs top-level 'rows' and 'corners'"),
    ("block: purse_sup3v3\ncorners: {}\nrows: [1, 2]\n", "needs top-level 'rows' and 'corners'"),
    ("corners: {}\nrows: {}\n", "needs a top-level 'block'"),
    ("block: purse_sup3v3\ncorners: {}\nrows: {trip_fall: 3.0}\n", "rows trip_fall: not a mapping"),
    ("block: purse_sup3v3\ncorners: {mos_tt: tt}\nrows: {}\n", "corners mos_tt: not a mapping"),
])
def test_garbled_spec_file_refused(tmp_path, text, msg):
    p = tmp_path / "s.yaml"
    p.write_text(text)
    with pytest.raises(specmod.SpecError, match=msg):
        specmod.load(str(p))


@pytest.mark.parametrize("mutate,msg", [
    (lambda s: s.update(row={"hysteresis": {"max": 120}}), "unknown top-level keys ['row']"),
    (lambda s: s["rows"]["hysteresis"].update(min="80"), "must be numbers or null"),
    (lambda s: s["rows"]["hysteresis"].update(max=True), "must be numbers or null"),
    (lambda s: s["rows"]["hysteresis"].update(max=float("nan")), "must be numbers or null"),
    (lambda s: s["rows"]["iq_3v3"]["corner_limits"]["mos_ff"].update(max="3.0"), "a limit must be a number"),
    (lambda s: s["rows"]["iq_3v3"]["corner_limits"]["mos_ff"].update(max=float("nan")), "a limit must be a number"),
    (lambda s: s["rows"]["iq_3v3"]["corner_limits"]["mos_ff"].update(maks=3.0), "must give min and/or max"),
    (lambda s: s["rows"]["iq_3v3"]["corner_limits"].update(mos_ss={"reason": "no limit given here"}),
     "must give min and/or max"),
    (lambda s: s["rows"]["hysteresis"].update(min=100.5), "min <= typ <= max"),
    (lambda s: s["rows"]["hysteresis"].update(min=None, max=None), "no limit on either side"),
    (lambda s: s["rows"]["hysteresis"].update(corners=[]), "no required corner"),
    (lambda s: s["rows"]["hysteresis"].update(optional_corners=["mos_tt"]), "both required and optional"),
    (lambda s: s["rows"]["iq_3v3"]["corner_limits"].update(mc_die={"max": 2.0, "reason": "x"}),
     "corner_limits for unused corner"),
])
def test_planted_inconsistency_caught_more(spec, mutate, msg):
    """One planted fault in one row (the others as committed): reported, and the committed
    spec reports nothing (test_spec_is_consistent)."""
    bad = copy.deepcopy(spec)
    mutate(bad)
    errs = specmod.consistency_errors(bad, ROOT)
    assert any(msg in e for e in errs), errs
