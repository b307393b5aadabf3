#!/usr/bin/env python3
"""Measure SG13G2 device facts with ngspice + kit models. Runs decks/*.cir (templates),
writes build/kit_facts/kit_facts.json and prints a table.  Usage: python3 kit_facts.py [NMC=40]"""
import os, re, sys, json, math, time, shutil, subprocess, statistics as st
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.environ.get('KIT_FACTS_OUT', os.path.join(HERE, '..', '..', 'build', 'kit_facts'))
DECKS, RUN = os.path.join(HERE, 'decks'), os.path.join(OUT, 'run')
sys.path.insert(0, os.path.join(HERE, '..', '..', 'py'))
from purse import kit  # noqa: E402
NG = None   # the kit's ngspice folder, set by main() from $PDK_ROOT
NMC = int(sys.argv[1]) if len(sys.argv) > 1 else 40
KB, Q = 1.380649e-23, 1.602176634e-19

def inst(tmpl, out, **kw):
    s = open(os.path.join(DECKS, tmpl)).read().replace('{MODELS}', os.path.join(NG, 'models'))
    for k, v in kw.items():
        s = s.replace('{%s}' % k, str(v))
    open(os.path.join(RUN, out), 'w').write(s)
    return out

def run(deck):
    env = kit.env()
    p = subprocess.run(['ngspice', '-b', deck], cwd=RUN, env=env, capture_output=True, text=True)
    open(os.path.join(RUN, deck + '.log'), 'w').write(p.stdout + p.stderr)
    rows = []
    for ln in p.stdout.splitlines():
        if ln.startswith('KV '):
            t = ln.split()
            rows.append((t[1], dict(x.split('=', 1) for x in t[2:])))
    if not rows:
        raise RuntimeError(f'{deck}: no KV output, see run/{deck}.log')
    return rows

def sel(rows, name, **kw):
    return [float(d['val']) for n, d in rows if n == name and all(d.get(k) == str(v) for k, v in kw.items())]

def one(rows, name, **kw):
    v = sel(rows, name, **kw)
    assert len(v) == 1, (name, kw, v)
    return v[0]

def main():
    global NG
    try:
        NG = str(kit.path('libs.tech', 'ngspice'))
    except kit.KitError as e:
        sys.exit(f'error: {e}')
    t0 = time.time()
    os.makedirs(RUN, exist_ok=True)
    shutil.copy(os.path.join(NG, '.spiceinit'), RUN)   # loads psp103/r3_cmc osdi
    jobs = {}
    for c in ('hbt_typ', 'hbt_bcs', 'hbt_wcs'):
        jobs['bjt_' + c] = inst('bjt_vbe.cir', f'bjt_{c}.cir', CORNER=c,
                                TEMPS='-40 17 27 37 125' if c == 'hbt_typ' else '27')
    for c in ('res_typ', 'res_bcs', 'res_wcs'):
        jobs['res_' + c] = inst('res.cir', f'res_{c}.cir', CORNER=c,
                                TEMPS='-40 27 125' if c == 'res_typ' else '27')
    for c in ('mos_tt', 'mos_ss', 'mos_ff'):
        jobs['mos_' + c] = inst('mos.cir', f'mos_{c}.cir', CORNER=c)
    jobs['leak'] = inst('mos_leak.cir', 'mos_leak.cir')
    inst('res_mc_ckt.cir', 'res_mc_ckt.cir'); jobs['res_mc'] = inst('res_mc.cir', 'res_mc.cir', NMC=NMC)
    inst('hbt_mc_ckt.cir', 'hbt_mc_ckt.cir'); jobs['hbt_mc'] = inst('hbt_mc.cir', 'hbt_mc.cir', NMC=NMC)
    with ThreadPoolExecutor(os.cpu_count() or 4) as ex:
        R = dict(zip(jobs, ex.map(run, jobs.values())))
    # MOS MC needs the nominal gate voltages for ~10 nA / ~50 nA
    mt = R['mos_mos_tt']
    mc = {}
    for I in ('10n', '50n'):
        inst('mos_mc_ckt.cir', f'mos_mc_ckt_{I}.cir', VGA=one(mt, 'vgs_at', dev='pmos', W='1u', I=I),
             VGB=one(mt, 'vgs_at', dev='pmos', W='2uL20u', I=I))
        mc[I] = inst('mos_mc.cir', f'mos_mc_{I}.cir', NMC=NMC, CKT=f'mos_mc_ckt_{I}.cir')
    with ThreadPoolExecutor(2) as ex:
        for I, r in zip(mc, ex.map(run, mc.values())):
            R['mos_mc_' + I] = r

    F = {}
    # 1. npn13G2
    b = R['bjt_hbt_typ']; cur = ['20n', '50n', '100n', '200n', '1u']; curv = dict(zip(cur, [20e-9, 50e-9, 1e-7, 2e-7, 1e-6]))
    for T in (-40, 27, 125):
        for I in cur:
            F[f'npn_vbe_Nx1_{I}A_{T}C_V'] = one(b, 'vbe1', T=T, I=I)
    for I in cur:
        F[f'npn_beta_{I}A_27C'] = curv[I] / one(b, 'ib1', T=27, I=I)
    F['npn_dVBEdT_100nA_27C_mV_per_K'] = 1e3 * (one(b, 'vbe1', T=37, I='100n') - one(b, 'vbe1', T=17, I='100n')) / 20
    F['npn_dVBEdT_100nA_m40to125_mV_per_K'] = 1e3 * (one(b, 'vbe1', T=125, I='100n') - one(b, 'vbe1', T=-40, I='100n')) / 165
    for T in (-40, 27, 125):
        F[f'npn_dVBE_Nx1_Nx8_100nA_{T}C_mV'] = 1e3 * (one(b, 'vbe1', T=T, I='100n') - one(b, 'vbe8', T=T, I='100n'))
        F[f'VT_ln8_{T}C_mV'] = 1e3 * KB * (T + 273.15) / Q * math.log(8)
    for c in ('hbt_typ', 'hbt_bcs', 'hbt_wcs'):
        F[f'npn_vbe_Nx1_100nA_27C_{c}_V'] = one(R['bjt_' + c], 'vbe1', T=27, I='100n')
    # 2. resistors (w=0.5u, l=50u, b=0)
    for kind in ('rhigh', 'rppd'):
        for c in ('res_typ', 'res_bcs', 'res_wcs'):
            F[f'{kind}_R_w0.5u_l50u_27C_{c}_ohm'] = one(R['res_' + c], kind, T=27)
            F[f'{kind}_Rsh_apparent_27C_{c}_ohm_sq'] = F[f'{kind}_R_w0.5u_l50u_27C_{c}_ohm'] * 0.5 / 50
        r = {T: one(R['res_res_typ'], kind, T=T) for T in (-40, 27, 125)}
        F[f'{kind}_R_w0.5u_l50u_m40C_ohm'], F[f'{kind}_R_w0.5u_l50u_125C_ohm'] = r[-40], r[125]
        F[f'{kind}_TC_m40to27_ppm_per_K'] = 1e6 * (r[27] - r[-40]) / r[27] / 67
        F[f'{kind}_TC_27to125_ppm_per_K'] = 1e6 * (r[125] - r[27]) / r[27] / 98
    rat = sel(R['res_mc'], 'rratio')
    F['rhigh_w1u_l50u_ratio_sigma_pct'] = 100 * st.stdev(rat); F['rhigh_mc_n'] = len(rat)
    # 3. MOS
    for c in ('mos_tt', 'mos_ss', 'mos_ff'):
        m = R['mos_' + c]
        for d in ('nmos', 'pmos'):
            F[f'{d}_vth_W1u_L10u_VGS0.6_VDS1_{c}_V'] = abs(one(m, 'vth', dev=d))
            if c != 'mos_tt':
                continue
            for W in ('1u', '2u'):
                for v in ('0.5', '0.6', '0.7'):
                    F[f'{d}_Id_W{W}_L10u_VGS{v}_A'] = one(m, 'id', dev=d, W=W, v=v)
                    F[f'{d}_gmId_W{W}_L10u_VGS{v}_per_V'] = one(m, 'gmid', dev=d, W=W, v=v)
    for I in ('10n', '50n'):
        F[f'pmos_VGS_for_{I}A_W1u_L10u_V'] = abs(one(mt, 'vgs_at', dev='pmos', W='1u', I=I))
        F[f'pmos_VGS_for_{I}A_W2u_L20u_V'] = abs(one(mt, 'vgs_at', dev='pmos', W='2uL20u', I=I))
        rows = [d for n, d in R['mos_mc_' + I] if n == 'dI']
        F[f'pmos_pair_W1u_L10u_{I}A_sigma_dI_over_I_pct'] = 100 * st.stdev(float(d['a']) for d in rows)
        F[f'pmos_pair_W2u_L20u_{I}A_sigma_dI_over_I_pct'] = 100 * st.stdev(float(d['b']) for d in rows)
        F[f'pmos_mc_{I}_mean_I_W1u_L10u_A'] = st.mean(float(d['ia']) for d in rows)
        F[f'pmos_mc_{I}_mean_I_W2u_L20u_A'] = st.mean(float(d['ib']) for d in rows)
    for d in ('nmos', 'pmos'):
        for T in (27, 125):
            F[f'{d}_leak_W1u_L10u_VDS3.3_{T}C_A'] = one(R['leak'], 'leak', dev=d, T=T)
    # 4. npn MC
    rows = [d for n, d in R['hbt_mc'] if n == 'dvbe']
    F['npn_mc_sigma_dVBE_Nx1_Nx1_100nA_mV'] = 1e3 * st.stdev(float(d['d11']) for d in rows)
    F['npn_mc_sigma_dVBE_Nx1_Nx8_100nA_mV'] = 1e3 * st.stdev(float(d['d18']) for d in rows)
    F['npn_mc_mean_dVBE_Nx1_Nx8_100nA_mV'] = 1e3 * st.mean(float(d['d18']) for d in rows)
    F['npn_mc_n'] = len(rows)
    F['runtime_s'] = time.time() - t0
    F['_sections'] = {'hbt': ['hbt_typ', 'hbt_bcs', 'hbt_wcs', 'hbt_typ_mismatch'],
                      'res': ['res_typ', 'res_bcs', 'res_wcs', 'res_typ_mismatch'],
                      'mos': ['mos_tt', 'mos_ss', 'mos_ff', 'mos_tt_mismatch'], 'seeds': f'setseed 1..{NMC}'}
    json.dump(F, open(os.path.join(OUT, 'kit_facts.json'), 'w'), indent=1)
    for k, v in F.items():
        if not k.startswith('_'):
            print(f'{k:52s} {v:.5g}')
    print(f'sections: {F["_sections"]}')

if __name__ == '__main__':
    main()
