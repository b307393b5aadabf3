"""The enrolment of Monte Carlo dies at transistor level (blocks/purse_sup3v3/bench/enrol): in the
short form die 0 enrolled through the controller RTL in d_cosim (the full form, `make`, also die 1),
its ID read through the serial port,
each code held against the same die's DC method (rows enrol_code_diff, enrol_code_vdd, judged
with the rest of the campaign in tests/test_unmet.py). The campaign's results are read, never
made again. The readout (serial frame, the DAC waveform's decisions, the replay of the
controller's searches) and the comparison are also held on synthetic inputs, planted with the
faults each must catch."""
import importlib.util
import math
import os
import random
import sys

import numpy as np
import pytest

from conftest import ROOT
from purse import campaign, check, spec as specmod

SMOKE = os.path.join(ROOT, "blocks", "purse_sup3v3", "bench", "cosim")
sys.path.insert(0, SMOKE)
import ctrl_smoke  # noqa: E402


def _load():
    spec = importlib.util.spec_from_file_location("purse_sup3v3_enrol", campaign.ENROL)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


enrol = _load()
SPEC = specmod.load(os.path.join(ROOT, "spec", "purse_sup3v3.yaml"))


@pytest.fixture(scope="module")
def runs():
    """The short campaign's enrolment results {(method, die, vdd): result}."""
    try:
        campaign.results(full=False)
    except RuntimeError as e:
        pytest.fail(str(e))
    od = campaign.out_dir(False)
    import json
    return {(m, k, v): json.load(open(campaign.enrol_path(od, m, k, v))) for m, k, v in campaign.ENROL_SHORT}


# ----------------------------------------------------------------- the campaign's dies
def _flag(r):
    """id_ok as the controller's header defines it, from the decisions the waveform shows."""
    sat = sum(s for g in range(4) for s in enrol.codes_of(r["f"][4 * g:4 * g + 4])[1])
    return int(all(0 < j < enrol.PED for j in r["pedestal"]) and sat <= 1)


def test_die_enrolled_and_read_through_the_serial_port(runs):
    """The co-simulated die (die 0 in the short form): the frame read through the pads says
    id_valid, holds the trim store's reset value and an ID whose words are codes of the table; the
    codes are those of the controller's own decisions (the DAC waveform, replayed), 112 of them;
    id_ok is what the pedestals and saturations say. (The full form co-simulates die 1 too:
    test_full_form_enrols_two_dies.)"""
    cos = [k for m, k, v in campaign.ENROL_SHORT if m == "cosim"]
    assert cos == [0], cos
    r = runs[("cosim", 0, 3.3)]
    assert len(r["frame"]) == enrol.NFRAME and set(r["frame"]) <= {"0", "1"}
    assert r["id_valid"] == 1 and r["trim"] == enrol.ramp.DEFAULTS["TRIM_INIT"], r
    assert r["decisions"] == 112
    assert None not in r["codes"], r["codes"]
    mine = sum((enrol.codes_of(r["f"][4 * g:4 * g + 4])[0] for g in range(4)), [])
    assert r["codes"] == mine, (r["codes"], mine)
    assert r["id_ok"] == _flag(r) == 1, (r["id_ok"], r["pedestal"], r["f"])


def test_full_form_enrols_two_dies():
    """The full form (`make`) co-simulates dies 0 and 1 at 3.3 V, each with its DC partner, and
    holds every run of the short form."""
    full = campaign.enrol_runs(True)
    assert {("cosim", 0, 3.3), ("cosim", 1, 3.3), ("dc", 0, 3.3), ("dc", 1, 3.3)} <= set(full)
    assert set(campaign.enrol_runs(False)) < set(full)


def test_dc_method_holds_the_co_simulated_die(runs):
    """The DC method's core draws the mismatch of the die the co-simulation holds: one enrolment
    state's trip in the analog top and in the core alone agree within 2 mV (a fine LSB is about
    3.4 mV of VDD at the enrolment's scale), while the next die's differs by more than 10 mV."""
    import json
    od = campaign.out_dir(False)
    t = json.load(open(os.path.join(od, f"enrol_same_s{campaign.MC_SEED}_d000.json")))["trip_V"]
    assert abs(t["ana"] - t["core"]) < 2e-3, t
    assert abs(t["core_next"] - t["core"]) > 10e-3, t
    d = runs[("dc", 0, 3.3)]
    assert d["operating_points"] >= 1 and d["dut"] == "core" and d["margin_lsb"] > 0, d


# ------------------------------------------------------------------ synthetic inputs
def _enrol_decisions(cells, istar):
    """The DAC states and cmp of the controller's enrolment (rtl header) for an ideal comparator
    with unit currents `cells` and the balance istar, as ctrl_smoke's reference computes cmp:
    [(cells on, fine, cmp, cmp)], with its pedestals and fine codes."""
    out, js, fs = [], [], []

    def cmp(on, f):
        return (sum(cells[k] for k in on) + f / 32.0) * ctrl_smoke.CAL_SCALE < istar
    for g in range(4):
        ped = enrol.ped_order(g)
        j = 0
        for b in (3, 2, 1, 0):
            t = j | (1 << b)
            if t > 12:
                continue                   # rejected without a decision: no state applied
            c = cmp(ped[:t], 48)
            out.append((set(ped[:t]), 48, c, c))
            j = t if c else j
        js.append(j)
        for k in range(4):
            f = 0
            for b in range(5, -1, -1):
                t = f | (1 << b)
                on = ped[:j] + [4 * g + k]
                c = cmp(on, t)
                out.append((set(on), t, c, c))
                f = t if c else f
            fs.append(f)
    return out, js, fs


@pytest.mark.parametrize("seed", [6, 11, 23])
def test_dc_method_codes_agree_with_the_reference(seed):
    """The DC method's arithmetic (enrol.balance_codes: every state weighed by its channels'
    currents against the balance) gives a synthetic die's pedestals and fine codes as ctrl_smoke's
    independent reference of the controller's binary searches does, and its margin is the least
    distance of a weighed state to the balance."""
    cells = ctrl_smoke.cell_currents(seed)
    istar = ctrl_smoke.balance(3.3)
    _, js, fs = _enrol_decisions(cells, istar)
    units = [c * ctrl_smoke.CAL_SCALE for c in cells]
    fine = [2 ** b / 32 * ctrl_smoke.CAL_SCALE for b in range(6)]
    j, f, margin = enrol.balance_codes(units, fine, istar)
    assert (j, f) == (js, fs)
    least = min(abs(sum(units[c] for c in on) + enrol.bench_dc.fine_current(fine, x) - istar) / fine[0]
                for on, x, _, _ in _enrol_decisions(cells, istar)[0])
    assert 0 < margin <= least + 1e-12


@pytest.mark.parametrize("seed", [6, 11, 23])
def test_replay_and_codes_agree_with_the_reference(seed):
    """Replaying the decisions of a synthetic die gives its pedestals and fine codes, and the codes
    encode to the ID that ctrl_smoke's independent reference of the controller computes."""
    cells = ctrl_smoke.cell_currents(seed)
    istar = ctrl_smoke.balance(3.3)
    dec, js, fs = _enrol_decisions(cells, istar)
    assert enrol.replay(dec) == (js, fs)
    codes = sum((enrol.codes_of(fs[4 * g:4 * g + 4])[0] for g in range(4)), [])
    want, _, _ = ctrl_smoke.ref_enrol(cells, istar)
    assert enrol.id_of(codes) == want
    assert enrol.codes_from_id(want) == codes


@pytest.mark.parametrize("cut", ["drop_first_cell_decision", "drop_last", "extra_state"])
def test_replay_rejects_a_garbled_sequence(cut):
    dec, _, _ = _enrol_decisions(ctrl_smoke.cell_currents(6), ctrl_smoke.balance(3.3))
    if cut == "drop_first_cell_decision":
        i = next(n for n, d in enumerate(dec) if d[1] != 48 or len(d[0]) == 1)
        dec = dec[:i] + dec[i + 1:]
    elif cut == "drop_last":
        dec = dec[:-1]
    else:
        dec = dec + [({0}, 5, True, True)]
    with pytest.raises(ValueError):
        enrol.replay(dec)


def test_garbled_id_word_is_no_code():
    """A 5-bit word that is no code of the table decodes to None, and the comparison is then NaN
    (a failing figure), never a code."""
    words = set(enrol.mgray().values())
    bad = next(w for w in range(32) if w not in words)
    ident = enrol.id_of([0] * 16) & ~(31 << 15) | bad << 15
    codes = enrol.codes_from_id(ident)
    assert codes[3] is None and codes[:3] == [0, 0, 0]
    x, cells = enrol.code_diff(codes, [0] * 16)
    assert math.isnan(x) and cells == [(3, None, 0)]


def _judge(value):
    recs = check.evaluate(SPEC, {"measurements": [{"row": "enrol_code_diff", "corner": "mc_die", "value": value,
                                                   "unit": "LSB"}]})
    return [r["status"] for r in recs if r["row"] == "enrol_code_diff" and r["corner"] == "mc_die"]


@pytest.mark.parametrize("order", ["a_first", "b_first"])
def test_code_diff_is_the_largest_difference(order):
    """One cell 2 LSB apart (the others within 1, some of them below): the figure is 2 and names the
    cell, in either order of the two results; 1 LSB everywhere passes the row, 2 fails it."""
    a = [0] * 16
    b = [1, -1] + [0] * 14
    b[9] = -2
    x, cells = enrol.code_diff(a, b) if order == "a_first" else enrol.code_diff(b, a)
    assert x == 2.0
    assert [c for c, _, _ in cells] == [9]
    assert enrol.code_diff(a, [1, -1] + [0] * 14) == (1.0, [])
    assert _judge(1.0) == ["PASS"] and _judge(2.0) == ["FAIL"] and _judge(float("nan")) == ["FAIL"]


def test_report_rows_and_table():
    """report() writes enrol_code_diff for a co-simulated die against its DC result and
    enrol_code_vdd for another supply against 3.3 V of the same method; a missing partner is an
    error, not a skipped row."""
    rnd = random.Random(3)

    def res(m, k, v, codes):
        return {"die": k, "seed": 1001 + k, "vdd": v, "method": m, "codes": codes,
                "f": [rnd.randrange(64) for _ in range(16)], "pedestal": [5, 5, 5, 5], "id": "0" * 20,
                "id_valid": 1, "id_ok": 1, "late_flips": 0, "decisions": 112}
    base = [rnd.randrange(-5, 6) for _ in range(16)]
    far = list(base)
    far[4] += 2
    results = {("cosim", 0, 3.3): res("cosim", 0, 3.3, base), ("dc", 0, 3.3): res("dc", 0, 3.3, far),
               ("dc", 0, 3.6): res("dc", 0, 3.6, base)}
    meas, text = enrol.report(results)
    vce = [m for m in meas if m["row"] == "vce_max"]
    meas = [m for m in meas if m["row"] != "vce_max"]
    got = {(m["row"], m["value"]) for m in meas}
    assert got == {("enrol_code_diff", 2.0), ("enrol_code_vdd", 2.0)}
    assert all("cell 4:" in m["conditions"] for m in meas)
    # one vce_max record per run; these runs hold no V_CE reading: NaN (the row fails), never skipped
    assert len(vce) == 3 and all(math.isnan(m["value"]) and m["corner"] == "mc_die" for m in vce)
    results[("cosim", 0, 3.3)]["sim"] = {"vce_max": 0.68, "vce_max_device": "xdut.xcore.xbg.xq1"}
    for k in (("dc", 0, 3.3), ("dc", 0, 3.6)):
        results[k]["vce_max"] = 0.64
    vce = [m for m in enrol.report(results)[0] if m["row"] == "vce_max"]
    assert sorted(m["value"] for m in vce) == [0.64, 0.64, 0.68]
    assert any("worst xdut.xcore.xbg.xq1" in m["conditions"] for m in vce)
    assert len(text) == 2 * 18
    with pytest.raises(ValueError):
        enrol.report({("cosim", 1, 3.3): res("cosim", 1, 3.3, base)})
    with pytest.raises(ValueError):
        enrol.report({("dc", 1, 3.15): res("dc", 1, 3.15, base)})


def _wave(states, period, dec=enrol.DEC, late=()):
    """A waveform of DAC states applied one decision (dec + 1 periods) apart while cal_n is low;
    cmp as given, except for the states in `late`, whose cmp changes one period after the
    controller's sample (the value after that change is the state's last)."""
    t = [0.0]
    rows = []
    t0 = 10e-6
    span = (dec + 1) * period
    for n, (cells, fine, c) in enumerate(states):
        a = t0 + n * span
        for tt, cmp in ((a + 1e-9, c), (a + dec * period - 1e-6, c), (a + dec * period + 1e-6,
                                                                         (not c) if n in late else c),
                        (a + span - 1e-9, (not c) if n in late else c)):
            rows.append((tt, cells, fine, cmp))
    end = t0 + len(states) * span
    d = {"time": [0.0] + [r[0] for r in rows] + [end + 1e-9, end + 20e-6]}
    n = len(d["time"])
    on = lambda i: i not in (0, n - 2, n - 1)
    d["v(cal_n)"] = [enrol.VL if not on(i) else 0.0 for i in range(n)]
    d["v(hyst_dis)"] = [0.0 if not on(i) else enrol.VL for i in range(n)]
    full = [(set(), 0, False)] + [(r[1], r[2], r[3]) for r in rows] + [(set(), 0, False)] * 2
    for i in range(16):
        d[f"v(cell_en{i})"] = [enrol.VL * (i in s[0]) for s in full]
    for b in range(6):
        d[f"v(fine{b})"] = [enrol.VL * (s[1] >> b & 1) for s in full]
    d["v(cmp)"] = [enrol.VL * s[2] for s in full]
    return {k: np.array(v, dtype=float) for k, v in d.items()}


@pytest.mark.parametrize("late_to", [True, False])
def test_decisions_read_where_the_controller_samples(late_to):
    """The decision is cmp at the controller's sampling edge (dec periods after the state was
    applied), not at the state's end: a comparator that changes in the last period, to 1 or to 0,
    leaves the decision as sampled and is counted as a late change."""
    period = 25e-6
    states = [({4, 5}, 48, not late_to), ({4, 5, 6}, 48, late_to), ({4}, 48, True)]
    d = _wave(states, period, late=(0,))
    got = enrol.decisions(d, period)
    assert [(c, f, x) for c, f, x, _ in got] == states
    assert [x != y for _, _, x, y in got] == [True, False, False]


def test_read_schedule_samples_before_each_rising_edge():
    """93 samples, each a quarter period before its sclk rising edge, inside the scs_n low span."""
    pads, samples, t_stop = enrol.read_schedule(1e-3, 3.3)
    assert len(samples) == enrol.NFRAME
    edges = [1e-3 + (i + 1) * enrol.T_SCLK for i in range(enrol.NFRAME)]
    assert np.allclose(np.array(edges) - np.array(samples), enrol.T_SCLK / 4)
    assert samples[0] > 1e-3 and t_stop > edges[-1]
    assert pads["scs_n"].startswith("Vcs scs_n 0 PWL(") and pads["sclk"].startswith("Vck sclk 0 PWL(")


def test_readout_needs_every_vector():
    """A waveform without one of the vectors the readout reads is an error, never a partial ID."""
    d = _wave([({4, 5}, 48, True)], 25e-6)
    d["v(id_valid_l)"] = d["v(cal_n)"]
    d["v(sdo)"] = d["v(cmp)"]
    with pytest.raises(ValueError, match="v\\(sdo\\)"):
        enrol.readout({k: v for k, v in d.items() if k != "v(sdo)"}, [1e-6], 3.3, 25e-6)


def test_campaign_kinds_of_the_enrolment_results(tmp_path, monkeypatch):
    """A co-simulated enrolment's result is held against the supply-profile deck's inputs (not the
    DC method's, bench_dc.py); the DC method's, the same-die check's and the report's against the
    enrolment's inputs with bench_dc.py; a die's against bench_dc.py and bench_mc.py."""
    seen = []
    monkeypatch.setattr(campaign, "inputs_mtime", lambda kind: seen.append(kind) or 0.0)
    monkeypatch.setattr(campaign, "corners_current", lambda: 0.0)
    names = {"enrol_cosim_s1_d000_3v3V.json": "enrol_cosim", "enrol_dc_s1_d000_3v3V.json": "enrol",
             "enrol_same_s1_d000.json": "enrol", "enrol_report.json": "enrol", "die007.json": "die",
             "dc_mos_tt.json": "dc"}
    for name, kind in names.items():
        p = tmp_path / name
        p.write_text("{}")
        seen.clear()
        assert campaign.fresh(str(p)) and seen == [kind], (name, seen)
    assert "bench_dc.py" in campaign.DEPS["enrol"] and "bench_dc.py" not in campaign.DEPS["enrol_cosim"]
    assert set(campaign.DEPS["enrol_cosim"]) >= set(campaign.DEPS["supply"])
