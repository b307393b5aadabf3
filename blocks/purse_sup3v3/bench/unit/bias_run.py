#!/usr/bin/env python3
"""Unit benches of purse_sup3v3_bias (PTAT generator, start-up, vddl regulator, por_n).

Run from the repo root:  build/venv/bin/python blocks/purse_sup3v3/bench/unit/bias_run.py
Corners mos_tt / mos_ss / mos_ff come from spec/purse_sup3v3.yaml. Decks run in parallel.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, 'py')
import yaml  # noqa: E402
from purse import ngspice  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
NET = os.path.join('blocks', 'purse_sup3v3', 'netlist', 'purse_sup3v3_bias.spice')
WORK = os.path.abspath(os.path.join('build', 'bench', 'bias_unit'))
CORNERS = ['mos_tt', 'mos_ss', 'mos_ff']
TEMPS = [-40, 27, 125]


def tpl(name):
    with open(os.path.join(HERE, name)) as f:
        return f.read()


def ramp_extra(trise, dip):
    """PWL and transient settings; with dip: 0->3.3 V, hold, dip to 0 V for 20 us, ramp again."""
    if not dip:
        hold = max(2e-3, 0.1 * trise)
        pwl = f"0 0 {trise:g} 3.3 {trise + hold:g} 3.3"
        tstop = trise + hold
        return dict(PWL=pwl, TSTEP=f"{tstop/2000:g}", TSTOP=f"{tstop:g}",
                    TMAX=f"{min(tstop/1000, 100e-6):g}", TFIN=f"{tstop*0.999:g}", EXTRA="")
    t1 = trise + 400e-6            # hold, then dip
    t2 = t1 + 1e-6                 # at 0 V
    t3 = t2 + 20e-6                # ramp again
    t4 = t3 + trise
    tstop = t4 + 400e-6
    pwl = f"0 0 {trise:g} 3.3 {t1:g} 3.3 {t2:g} 0 {t3:g} 0 {t4:g} 3.3 {tstop:g} 3.3"
    extra = (f'meas tran t90b when imir=i90 rise=2\n'
             f'echo "MEAS t90b=$&t90b"\n')
    return dict(PWL=pwl, TSTEP="0.2u", TSTOP=f"{tstop:g}", TMAX="0.5u",
                TFIN=f"{t1*0.999:g}", EXTRA=extra, _t3=t3)


def main():
    with open(os.path.join('spec', 'purse_sup3v3.yaml')) as f:
        spec = yaml.safe_load(f)
    corners = spec['corners']
    jobs = {}
    for c in CORNERS:
        cr = corners[c]
        jobs[(c, 'dc')] = ngspice.render(tpl('bias_dc.cir'), cr, includes=[NET])
        jobs[(c, 'por')] = ngspice.render(tpl('bias_por.cir'), cr, includes=[NET])
        for t in TEMPS:
            jobs[(c, f'temp{t}')] = ngspice.render(tpl('bias_temp.cir'), cr, temp=t, includes=[NET])
        for trise, dip, tag in [(10e-6, True, 'r10u'), (100e-3, False, 'r100m')]:
            ex = ramp_extra(trise, dip)
            ex.pop('_t3', None)
            jobs[(c, tag)] = ngspice.render(tpl('bias_ramp.cir'), cr, includes=[NET], extra=ex)
    t0 = time.time()
    res = {}
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 4) as ex:
        fut = {k: ex.submit(ngspice.run, d, WORK, f"{k[0]}_{k[1]}") for k, d in jobs.items()}
        for k, f in fut.items():
            try:
                res[k] = f.result()
            except ngspice.SimError as e:
                print(f"FAIL {k}: {e}")
                res[k] = {}
    dt = time.time() - t0
    dip_t3 = ramp_extra(10e-6, True)['_t3']

    def g(c, b, n, s=1.0, fmt="{:.3f}"):
        v = res[(c, b)].get(n)
        return "—" if v is None else fmt.format(v * s)

    rows = []
    hdr = ["quantity"] + CORNERS
    rows.append(["corner temp (C)"] + [str(corners[c]['temp_C']) for c in CORNERS])
    for t in TEMPS:
        rows.append([f"I_gen @ {t} C, 3.3 V (nA)"] + [g(c, f'temp{t}', 'igen', 1e9, "{:.1f}") for c in CORNERS])
    ptat = []
    for c in CORNERS:
        try:
            a, b = res[(c, 'temp-40')]['igen'], res[(c, 'temp125')]['igen']
            ptat.append(f"{b/a:.2f} (T ratio {398.15/233.15:.2f})")
        except KeyError:
            ptat.append("—")
    rows.append(["I_gen(125)/I_gen(-40)"] + ptat)
    for v, n in [("2.0", 'imir20'), ("3.3", 'imir33'), ("3.6", 'imir36')]:
        rows.append([f"pbias copy 2u/20u @ VDD {v} V (nA)"] + [g(c, 'dc', n, 1e9, "{:.2f}") for c in CORNERS])
    rows.append(["I_supply @ 3.3 V (nA)"] + [g(c, 'dc', 'isup33', 1e9, "{:.0f}") for c in CORNERS])
    rows.append(["I_supply @ 3.6 V (nA)"] + [g(c, 'dc', 'isup36', 1e9, "{:.0f}") for c in CORNERS])
    for v in ["10", "15", "20", "33", "36"]:
        rows.append([f"vddl @ VDD {v[0]}.{v[1]} V (V)"] + [g(c, 'dc', 'vddl' + v) for c in CORNERS])
    for v in ["0u", "2u", "20u"]:
        rows.append([f"vddl @ 3.3 V, load {v}A (V)"] + [g(c, 'dc', 'vddl33_' + v) for c in CORNERS])
    for t in TEMPS:
        rows.append([f"vddl @ {t} C, 3.3 V, no load (V)"] + [g(c, f'temp{t}', 'vddl') for c in CORNERS])
    rows.append(["por_n @ VDD 2.0 / 3.3 V (V)"] + [g(c, 'dc', 'porn20') + " / " + g(c, 'dc', 'porn33') for c in CORNERS])
    rows.append(["por_n thr. vddl rising (V)"] + [g(c, 'por', 'vth_rise') for c in CORNERS])
    rows.append(["por_n thr. vddl falling (V)"] + [g(c, 'por', 'vth_fall') for c in CORNERS])
    rows.append(["por_n rising edges in triangle (1 = no chatter)"] + [g(c, 'por', 'por_rises', 1, "{:.0f}") for c in CORNERS])
    rows.append(["ramp 10 us: t90 I_gen (us)"] + [g(c, 'r10u', 't90', 1e6, "{:.1f}") for c in CORNERS])
    rows.append(["  after dip to 0 V: t90 - ramp start (us)"] +
                [("—" if 't90b' not in res[(c, 'r10u')] else f"{(res[(c,'r10u')]['t90b']-dip_t3)*1e6:.1f}") for c in CORNERS])
    rows.append(["  por_n rises at (us)"] + [g(c, 'r10u', 'por_t', 1e6, "{:.1f}") for c in CORNERS])
    rows.append(["ramp 100 ms: t90 I_gen (ms)"] + [g(c, 'r100m', 't90', 1e3, "{:.2f}") for c in CORNERS])
    rows.append(["  por_n rises at (ms)"] + [g(c, 'r100m', 'por_t', 1e3, "{:.2f}") for c in CORNERS])
    rows.append(["  I_gen final / vddl final (nA / V)"] + [g(c, 'r100m', 'ifin', 1e9, "{:.1f}") + " / " + g(c, 'r100m', 'vddl_fin') for c in CORNERS])
    for b, lab in [('dc', 'DC sweep'), ('por', 'por sweep'), ('r10u', 'ramp 10 us + dip'), ('r100m', 'ramp 100 ms')]:
        cells = []
        for c in CORNERS:
            v = {k: x for k, x in res[(c, b)].items() if k.startswith('vce_')}
            if v:
                k = max(v, key=v.get)
                cells.append(f"{v[k]:.3f} ({k[4:]})")
            else:
                cells.append("—")
        rows.append([f"max V_CE, {lab} (V)"] + cells)
    w = [max(len(r[i]) for r in rows + [hdr]) for i in range(len(hdr))]
    line = lambda r: "| " + " | ".join(x.ljust(w[i]) for i, x in enumerate(r)) + " |"
    print(line(hdr))
    print("|" + "|".join("-" * (x + 2) for x in w) + "|")
    for r in rows:
        print(line(r))
    print(f"\n{len(jobs)} decks in {dt:.1f} s")


if __name__ == '__main__':
    main()
