#!/usr/bin/env python3
"""Unit benches of the purse_sup3v3 peripherals: oscillator, glitch filter, rst_n
output stage and level shifters, at the three spec corners.

Run from the repo root:  build/venv/bin/python blocks/purse_sup3v3/bench/unit/periph_run.py
Scratch decks and logs go to build/periph_unit/.  Runtime ~40 s, decks run one at a time (parallel ngspice runs were seen to stall here).
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import yaml

sys.path.insert(0, 'py')
from purse import ngspice as ng  # noqa: E402

HERE = 'blocks/purse_sup3v3/bench/unit'
NET = 'blocks/purse_sup3v3/netlist'
WORK = os.path.abspath('build/periph_unit')
CORNERS = ['mos_tt', 'mos_ss', 'mos_ff']
TEMPS = [-40, 27, 125]
F_NOM = 40e3


def ib(T):
    return 50e-9 * (T + 273.15) / 300.15


def job(kind, corner, T, corners):
    tpl = open(os.path.join(HERE, {'osc': 'osc_freq.cir', 'filt': 'filt_glitch.cir',
                                   'out': 'out_hold.cir', 'io': 'out_io.cir'}[kind])).read()
    inc = {'osc': ['purse_sup3v3_osc.spice'],
           'filt': ['purse_sup3v3_io.spice', 'purse_sup3v3_filt.spice'],
           'out': ['purse_sup3v3_out.spice'],
           'io': ['purse_sup3v3_io.spice']}[kind]
    deck = ng.render(tpl, corners[corner], temp=T, includes=[os.path.join(NET, f) for f in inc],
                     extra={'VEN': 1, 'IB': ib(T)})
    name = f'{kind}_{corner}_T{T:+d}'
    return (kind, corner, T), ng.run(deck, WORK, name=name)


def main():
    t0 = time.time()
    corners = yaml.safe_load(open('spec/purse_sup3v3.yaml'))['corners']
    jobs = [('osc', c, T) for c in CORNERS for T in TEMPS]
    jobs += [(k, c, corners[c]['temp_C']) for k in ('filt', 'out', 'io') for c in CORNERS]
    with ThreadPoolExecutor(max_workers=1) as ex:
        res = dict(ex.map(lambda j: job(*j, corners), jobs))

    print('\n== purse_sup3v3_osc: frequency [kHz] (deviation from 40 kHz) and run current [nA]')
    print(f"{'corner':8} {'T':>5} | " + ' | '.join(f'vddl={v:<4}  f      I ' for v in (1.05, 1.2, 1.35)))
    fs = []
    for c in CORNERS:
        for T in TEMPS:
            m = res[('osc', c, T)]
            cells = []
            for v in ('1.05', '1.2', '1.35'):
                f = m[f'f_V{v}']
                fs.append(f)
                cells.append(f"{f/1e3:6.2f} ({100*(f/F_NOM-1):+5.1f}%) {m[f'i_V{v}']*1e9:5.0f}")
            print(f'{c:8} {T:5d} | ' + ' | '.join(cells) + f"   stopped {m['ioff']*1e9:.2f} nA")
    print(f'   all: f = {min(fs)/1e3:.2f} .. {max(fs)/1e3:.2f} kHz '
          f'({100*(min(fs)/F_NOM-1):+.1f} % .. {100*(max(fs)/F_NOM-1):+.1f} %)')

    print('\n== purse_sup3v3_filt (corner at its own temperature, vddl 1.2 V)')
    print(f"{'corner':8} {'T':>5} | t_filter(bisect) | t_fall(long dip) | t_rise | I_static(good) | I(cmp low)")
    for c in CORNERS:
        T = corners[c]['temp_C']
        m = res[('filt', c, T)]
        print(f"{c:8} {T:5d} | {m['t_filter']*1e6:10.2f} us    | {m['t_fall_long']*1e6:10.2f} us    |"
              f" {m['t_rise']*1e6:4.2f} us | {m['istat_good']*1e9:8.2f} nA    | {m['istat_bad']*1e9:6.1f} nA")

    print('\n== purse_sup3v3_out (1 MOhm rst_n -> vdd; vddl = 0, rst_rel = 0 for the ramp)')
    print(f"{'corner':8} {'T':>5} | VDD_hold(0.2VDD) | VDD_hold(0.3V) | rst_n max 0.8..2V | fast 3us ramp max |"
          " low@3.3 | high@3.3 | high vddl1.05 | I held | I rel | 3.6V toggle hi/lo | t_rel t_assert")
    for c in CORNERS:
        T = corners[c]['temp_C']
        m = res[('out', c, T)]
        h3 = m.get('vdd_hold_0v3')
        h3s = f'{h3:.3f} V' if h3 is not None else 'always'
        print(f"{c:8} {T:5d} | {m['vdd_hold']:10.3f} V     | {h3s:>10}     | {m['rst_n_max_0v8_2v']*1e3:10.2f} mV     |"
              f" {m['rst_n_max_fast_ramp']:8.3f} V        | {m['rst_n_low']*1e3:5.2f} mV | {m['rst_n_high']:6.3f} V |"
              f" {m['rst_n_high_vddl1v05']:6.3f} V      | {m['istat_held']*1e9:5.2f} nA | {m['istat_rel']*1e9:5.2f} nA |"
              f" {m['tog_high_3v6']:.2f} / {m['tog_low_3v6']*1e3:.2f}m | {m['t_release']*1e9:.0f} / {m['t_assert']*1e9:.0f} ns")

    print('\n== purse_sup3v3_lsup / lsdn (vdd 3.6 V, vddl 1.05 V)')
    for c in CORNERS:
        T = corners[c]['temp_C']
        m = res[('io', c, T)]
        print(f"{c:8} {T:5d} | lsup y {m['lsup_y_high']:.2f}/{m['lsup_y_low']:.2g} V, {m['lsup_delay']*1e9:.0f} ns |"
              f" lsdn y {m['lsdn_y_high']:.2f}/{m['lsdn_y_low']:.2g} V, {m['lsdn_delay']*1e9:.0f} ns |"
              f" I static {m['io_istat_low']*1e9:.2f} / {m['io_istat_high']*1e9:.2f} nA")
    print(f'\nruntime {time.time()-t0:.1f} s')


if __name__ == '__main__':
    main()
