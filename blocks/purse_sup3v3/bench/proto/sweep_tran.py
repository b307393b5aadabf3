#!/usr/bin/env python3
"""VDD ramp 0->3.6 V (vs=0.355*VDD) at 3 corners x 3 temps x ramp times; max V_CE, out-rise VDD, early glitch."""
import run
from concurrent.futures import ProcessPoolExecutor
jobs=[(c,t,tr) for c in ('tt','ss','ff') for t in (-40,27,125) for tr in ('10u','100u','1000u')]
def f(j): return j, run.tran(j[0],j[1],tr=j[2])
if __name__=='__main__':
    with ProcessPoolExecutor(8) as ex:
        for j,r in ex.map(f,jobs): print(*j, {k:(round(v,4) if v is not None else None) for k,v in r.items()}, flush=True)
