#!/usr/bin/env python3
"""Comparator noise, VDD=3.3 V, biased at balance (v(n1)=v(n2)), output node n1 (1st stage).
Reports inoise_total (1 Hz-100 kHz, input-referred per-frequency; blows up above the n1 pole)
and onoise_total/DC gain (noise actually seen within the comparator bandwidth)."""
import run
for t in (-40,27,125):
    ctl=f"""option temp={t}
dc VS 0.9 1.15 0.0001
meas dc tr0 when v(out)=1.65 cross=1
let lo=tr0-0.003
let hi=tr0+0.003
dc VS $&lo $&hi 0.000001
meas dc vbal when v(x1.n1)=v(x1.n2) cross=1
alter VS dc=$&vbal
ac dec 20 1 1e6
let g=vm(x1.n1)
meas ac gain1 find g at=1
let g3=gain1/sqrt(2)
meas ac f3db when g=g3 fall=1
noise v(x1.n1) VS dec 20 1 100k
print inoise_total
print onoise_total
setplot previous
set width=200
print inoise_spectrum onoise_spectrum
let en1=inoise_spectrum[0]
let en1k=inoise_spectrum[60]
print en1
print en1k
"""
    o=run.run(run.deck('tt','44.4u','VDD vdd 0 3.3\nVS vs 0 1.02 ac 1',ctl))
    import re, math
    g0=lambda k: (run.vals(o,k) or [float('nan')])[0]
    rows=[tuple(map(float,m)) for m in re.findall(r'^\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$',o,re.M)]
    rows=[r for r in rows if r[0]>=1]
    def integ(col):
        return math.sqrt(sum(0.5*(rows[i][col]**2+rows[i+1][col]**2)*(rows[i+1][0]-rows[i][0]) for i in range(len(rows)-1)))
    intin, intout = integ(1), integ(2)
    kin, kout = g0('inoise_total'), g0('onoise_total')
    g=lambda k: (run.vals(o,k) or [float('nan')])[0]
    print(f"T={t}: vbal={g('vbal')*1e3:.3f} mV gain(vs->n1)={g('gain1'):.0f} f3dB(n1)={g('f3db'):.0f} Hz | "
          f"inoise_total(1-100k)={intin*1e6:.0f} uV | onoise_total/gain={intout/g('gain1')*1e6:.1f} uV rms (ngspice totals: in={kin*1e6:.0f} uV, out={kout*1e3:.1f} mV) | "
          f"en@1Hz={g('en1')*1e6:.2f} uV/rtHz en@1kHz={g('en1k')*1e6:.2f} uV/rtHz")
