#!/usr/bin/env python3
"""Bench driver for purse_sup3v3_bgcomp prototype. Usage: run.py <what> [lr2]"""
import subprocess, sys, re, os, tempfile
KIT=os.path.join(os.environ.get('PDK_ROOT') or sys.exit('error: PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2'),
                 'ihp-sg13g2','libs.tech','ngspice')
M=os.path.join(KIT,'models')+os.sep
OSDI=os.path.join(KIT,'osdi')+os.sep
NET=os.path.abspath(os.path.join(os.path.dirname(__file__),'../../netlist/purse_sup3v3_bgcomp.spice'))
CORN={'tt':('mos_tt','hbt_typ','res_typ','cap_typ'),'ss':('mos_ss','hbt_wcs','res_wcs','cap_wcs'),'ff':('mos_ff','hbt_bcs','res_bcs','cap_bcs'),
      'mc':('mos_tt_mismatch','hbt_typ_mismatch','res_typ_mismatch','cap_typ_mismatch')}
def deck(corner, lr2, body, ctl):
    m,h,r,c=CORN[corner]
    return f"""* bench
.lib {M}cornerMOShv.lib {m}
.lib {M}cornerHBT.lib {h}
.lib {M}cornerRES.lib {r}
.lib {M}cornerCAP.lib {c}
.include {NET}
.param lr2v={lr2}
X1 vdd 0 vs out purse_sup3v3_bgcomp lr2={{lr2v}}
{body}
.control
pre_osdi {OSDI}psp103.osdi
pre_osdi {OSDI}r3_cmc.osdi
{ctl}
.endc
.end
"""
def run(txt):
    with tempfile.NamedTemporaryFile('w',suffix='.cir',delete=False) as f: f.write(txt)
    o=subprocess.run(['ngspice','-b',f.name],capture_output=True,text=True).stdout
    os.unlink(f.name)
    return o
def vals(o,name):
    return [float(x) for x in re.findall(rf'^{name}\s*=\s*(\S+)',o,re.M)]
VCE="let vce1=v(x1.c1)-v(x1.e)\nlet vce2=v(x1.c2)-v(x1.e2)\nmeas dc vce1max max vce1\nmeas dc vce2max max vce2\n"
def trip(corner,lr2,temps=(-40,27,125),vdd=3.3):
    ctl=''
    for t in temps:
        ctl+=f"set temp={t}\noption temp={t}\ndc VS 0.9 1.15 0.0001\nmeas dc trip_{'m' if t<0 else ''}{abs(t)} when v(out)={vdd/2} cross=1\n"
    o=run(deck(corner,lr2,f"VDD vdd 0 {vdd}\nVS vs 0 1.05",ctl))
    return {t:vals(o,f"trip_{'m' if t<0 else ''}{abs(t)}") for t in temps}
if __name__=='__main__':
    what=sys.argv[1]; lr2=sys.argv[2] if len(sys.argv)>2 else '44.4u'
    if what=='trip':
        for c in ('tt','ss','ff'):
            r=trip(c,lr2); tr=[r[t][0] for t in r]
            print(c, ' '.join(f'T={t}: {r[t][0]*1e3:.2f} mV' for t in r), f'drift={1e3*(max(tr)-min(tr)):.2f} mV')

def dcmisc(corner,lr2='44.4u'):
    out={}
    for t in (-40,27,125):
        ctl=f"""option temp={t}
alter VDD 3.3
alter VS 1.17
op
let idd33=-i(VDD)
print idd33
alter VDD 3.6
op
let idd36=-i(VDD)
print idd36
dc VS 0.9 1.4 0.001
{VCE}
print vce1max vce2max
"""
        o=run(deck(corner,lr2,"VDD vdd 0 3.3\nVS vs 0 1.17",ctl))
        out[t]={k:vals(o,k)[0] for k in ('idd33','idd36','vce1max','vce2max')}
    return out
def tran(corner,t,tr='10u',lr2='44.4u'):
    ctl=f"""option temp={t}
tran {float(tr[:-1])/2000}u {2*float(tr[:-1])}u
let vce1=v(x1.c1)-v(x1.e)
let vce2=v(x1.c2)-v(x1.e2)
meas tran vce1max max vce1
meas tran vce2max max vce2
meas tran tup when v(out)=1.0 rise=1
meas tran vddup find v(vdd) when v(out)=1.0 rise=1
meas tran outmax_early max v(out) from=0 to={{0.8*{tr[:-1]}e-6}}
"""
    body=f"VDD vdd 0 PWL(0 0 {tr} 3.6 1 3.6)\nVS vs 0 PWL(0 0 {tr} {0.355*3.6} 1 {0.355*3.6})"
    o=run(deck(corner,lr2,body,ctl))
    return {k:(vals(o,k) or [None])[0] for k in ('vce1max','vce2max','tup','vddup','outmax_early')}
