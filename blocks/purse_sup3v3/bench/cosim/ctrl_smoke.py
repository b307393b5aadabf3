#!/usr/bin/env python3
"""Co-simulation smoke bench: the real purse_sup3v3 controller (Verilator .so in
XSPICE d_cosim) in an ngspice transient, with an ideal analog stand-in
(ctrl_smoke.cir): gated 40 kHz clock, por_n at 10 us, a PWL rail with a
3.0 V / 3.09 V hysteresis comparator for `good`, and an ideal model of the 16
unit cells + fine DAC (seeded per-cell currents, 16/7 times larger while the
controller holds cal_n low) against the balance I* that the supply sets, as
in the core (9 units at 3.000 V, 48 mV per unit), for `cmp`.

Measures the reset stretch (good rising -> rst_rel rising, expect 8000 periods
= 200 ms), the id_valid time (~50 ms), and reads the 93-bit serial frame
{id_valid, id_ok, trim[10:0], id[79:0]} with PWL host sources after id_valid (sdo
sampled before each sclk rising edge); the ID is compared with a Python
reference of the enrolment algorithm.

Run from the repo root:  build/venv/bin/python blocks/purse_sup3v3/bench/cosim/ctrl_smoke.py
Builds into build/cosim/ctrl_default, scratch in build/cosim/smoke.
"""
import json
import math
import os
import random
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "py"))
from purse import cosim  # noqa: E402
from purse import ngspice as ng  # noqa: E402

TEMPLATE = os.path.join(HERE, "ctrl_smoke.cir")
MGRAY = os.path.join(ROOT, "blocks", "purse_sup3v3", "rtl", "mgray_table.json")
T_CLK = 25e-6
VL = 1.2
SIGMA = 0.2          # unit-cell mismatch (H15), as in tb_enrol
VDD_HI = 3.3         # the rail the enrolment runs at
CAL_SCALE = 16 / 7   # unit and fine currents during enrolment (cal_n = 0)


def balance(vdd, ofs=0.0):
    """Balance current I* in units of Iu at supply vdd (H3), plus a die offset."""
    return 9.0 + (vdd - 3.0) / 0.048 + ofs


ISTAR = balance(VDD_HI)   # 15.25 units at 3.3 V
SEED = 6
T_SCLK = 10e-6       # serial-port clock period
NFRAME = 93


def cell_currents(seed=SEED, sigma=SIGMA):
    r = random.Random(seed)
    return [round(1.0 + sigma * r.gauss(0.0, 1.0), 6) for _ in range(16)]


def ref_enrol(cells, istar, encoding="MGRAY"):
    """Python reference of the controller's enrolment (ideal comparator): four groups of four
    cells, each on a pedestal of the other twelve (cell 4g + 4 on, modulo 16) at fine 48, every
    current scaled by CAL_SCALE; istar is the balance at the enrolment's supply.  encoding:
    "MGRAY" the controller's modified Gray table; "BINARY" (c mod 32, the ID of a copy of the
    RTL with tests/faults/plain_binary.patch) and "GRAY" (reflected Gray of c + 16) are
    reference codes for planted faults, not modes of the controller.

    Returns (id, min |I - I*| over the decisions taken, id_ok)."""
    table = json.load(open(MGRAY))["table"]
    margin = [float("inf")]

    def cmp(on, f):
        i = (sum(cells[k] for k in on) + f / 32.0) * CAL_SCALE
        margin[0] = min(margin[0], abs(i - istar))
        return i < istar

    def enc(c):
        if encoding == "BINARY":
            return c & 31
        if encoding == "GRAY":
            o = c + 16
            return o ^ (o >> 1)
        return int(table[str(c)], 2)

    ident, ok, nsat = 0, True, 0
    for g in range(4):
        other = [(4 * g + 4 + i) % 16 for i in range(12)]
        j = 0
        for b in (3, 2, 1, 0):
            t = j | (1 << b)
            if t <= 12 and cmp(other[:t], 48):
                j = t
        ok = ok and 0 < j < 12
        fk = []
        for k in range(4):
            f = 0
            for b in range(5, -1, -1):
                if cmp(other[:j] + [4 * g + k], f | (1 << b)):
                    f |= 1 << b
            fk.append(f)
        s = sum(fk)
        for k in range(4):
            raw = math.floor((s - 4 * fk[k] + 4) / 8)
            nsat += abs(raw) > 15 or fk[k] in (0, 63)
            code = max(-15, min(15, raw))
            ident |= enc(code) << (5 * (4 * g + k))
    return ident, margin[0], ok and nsat <= 1


def _pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def serial_read(t0):
    """PWL text of scs_n and sclk for a 93-clock read from t0, and the sample times."""
    e = 20e-9
    scs = [(0, VL), (t0, VL), (t0 + e, 0)]
    t_end = t0 + (NFRAME + 1.5) * T_SCLK
    scs += [(t_end, 0), (t_end + e, VL)]
    sclk = [(0, 0)]
    samples = []
    for i in range(NFRAME):
        tr = t0 + (i + 1) * T_SCLK               # rising edge n = i + 1
        sclk += [(tr, 0), (tr + e, VL), (tr + T_SCLK / 2, VL), (tr + T_SCLK / 2 + e, 0)]
        samples.append(tr - T_SCLK / 4)          # sdo shows frame[92 - i] before edge i + 1
    return _pwl(scs), _pwl(sclk), samples, t_end


def deck(so, tstop=250e-3, t_read=53e-3, cells=None, istar=ISTAR, stretch=True, tmax=None):
    cells = cells or cell_currents()
    isum = " + ".join([f"(v(cen{k}) > {VL / 2:g})*{cells[k]:.6f}" for k in range(16)]
                      + [f"(v(fin{b}) > {VL / 2:g})*{2 ** b / 32:g}" for b in range(6)])
    nets = {p: p for p in cosim.INPUTS}
    nets.update({p: p for p in ("rst_rel", "osc_en", "hyst_dis", "cal_n", "sdo", "id_valid")})
    nets.update({f"cell_en{k}": f"cen{k}" for k in range(16)})
    nets.update({f"fine{b}": f"fin{b}" for b in range(6)})
    scs, sclk, samples, t_end = serial_read(t_read)
    if t_end >= tstop:
        raise ValueError("serial read does not fit before tstop")
    meas = []
    for i, ts in enumerate(samples):
        meas.append(f"meas tran s{i} find v(sdo) at={ts:.9g}")
        meas.append(f'echo "MEAS sdo_{i:02d}=$&s{i}"')
    if stretch:
        meas.append(f"meas tran t_rst when v(rst_rel)={VL / 2:g} rise=1")
        meas.append('echo "MEAS t_rst_rel=$&t_rst"')
    vdd = _pwl([(0, 0), (20e-6, 0), (2e-3, 3.3), (tstop, 3.3)])
    fill = {"VL": VL, "VT": VL / 2, "VDD_PWL": vdd, "ISUM": isum, "CAL_SCALE": f"{CAL_SCALE:.9g}",
            "OFS": f"{istar - balance(VDD_HI):.9g}",
            "SCS_PWL": scs, "SCLK_PWL": sclk, "CTRL": cosim.ctrl_instance(so, nets, VL),
            "TSTEP": "1u", "TSTOP": f"{tstop:.9g}", "TMAX": tmax or "20u", "MEAS": "\n".join(meas)}
    text = open(TEMPLATE).read()
    for k, v in fill.items():
        text = text.replace("{" + k + "}", str(v))
    return text


def run(so, workdir, name="ctrl_smoke", **kw):
    """Run the bench; return dict: meas, frame bits, id, trim, id_valid bit, runtime."""
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, name + ".cir")
    with open(path, "w") as f:
        f.write(deck(so, **kw))
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    runtime = time.time() - t0
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(p.stdout + p.stderr)
    m = ng.parse(p.stdout)
    need = ["t_good", "t_id_valid"] + [f"sdo_{i:02d}" for i in range(NFRAME)]
    if p.returncode != 0 or any(k not in m for k in need):
        tail = "\n".join((p.stdout + p.stderr).splitlines()[-15:])
        raise ng.SimError(f"{path}: ngspice exit {p.returncode}, measurements missing\n{tail}")
    frame = 0
    for i in range(NFRAME):
        frame |= (1 if m[f"sdo_{i:02d}"] > VL / 2 else 0) << (NFRAME - 1 - i)
    res = {"meas": m, "runtime_s": runtime, "frame": frame,
           "id": frame & ((1 << 80) - 1), "trim": (frame >> 80) & 0x7FF, "id_valid_bit": frame >> 92,
           "id_ok_bit": (frame >> 91) & 1,
           "t_id_valid": m["t_id_valid"] - m["t_good"]}
    if "t_rst_rel" in m:
        res["stretch_s"] = m["t_rst_rel"] - m["t_good"]
        res["stretch_periods"] = res["stretch_s"] / T_CLK
    return res


def main():
    t0 = time.time()
    so = cosim.build_ctrl(os.path.join(ROOT, "build", "cosim", "ctrl_default"))
    print(f"controller .so: {so}  ({time.time() - t0:.1f} s incl. build check)")
    print("d_cosim ports: inputs %s | outputs %s" % tuple(" ".join(x) for x in cosim.port_bits(so)))
    r = run(so, os.path.join(ROOT, "build", "cosim", "smoke"))
    want, margin, want_ok = ref_enrol(cell_currents(), ISTAR)
    print(f"ngspice runtime for 250 ms: {r['runtime_s']:.1f} s")
    print(f"good rises at {r['meas']['t_good'] * 1e3:.3f} ms")
    print(f"id_valid {r['t_id_valid'] * 1e3:.3f} ms after good")
    print(f"stretch {r['stretch_s'] * 1e3:.3f} ms = {r['stretch_periods']:.2f} periods (expect 8000)")
    print(f"frame: id_valid={r['id_valid_bit']} id_ok={r['id_ok_bit']} trim={r['trim']} id={r['id']:020x}")
    print(f"reference id          {want:020x}  (min decision margin {margin:.4f} Iu)")
    ok = (r["id"] == want and abs(r["stretch_periods"] - 8000) < 80 and r["trim"] == 64 * 8 + 32
          and r["id_valid_bit"] == 1 and r["id_ok_bit"] == int(want_ok) == 1)
    print("PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
