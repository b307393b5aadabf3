#!/usr/bin/env python3
"""20-seed mismatch Monte Carlo of trip voltage (tt + *_mismatch sections), VDD=3.3 V, 27 C."""
import run, re, statistics, os, shutil, subprocess, sys, tempfile
N=int(sys.argv[1]) if len(sys.argv)>1 else 20
cir=run.deck('mc','44.4u','VDD vdd 0 3.3\nVS vs 0 1.05','').split('.control')[0]+'.end\n'
work=tempfile.mkdtemp(prefix='bgmc_')
circ=os.path.join(work,'bgmc_circ.cir')
open(circ,'w').write(cir)
ctl=f"""* mc
.control
pre_osdi {run.OSDI}psp103.osdi
pre_osdi {run.OSDI}r3_cmc.osdi
let i=1
while i <= {N}
  setseed $&i
  source {circ}
  dc VS 0.85 1.25 0.0002
  meas dc trip when v(out)=1.65 cross=1
  echo MCTRIP $&i $&trip
  destroy all
  remcirc
  let i=i+1
end
.endc
.end
"""
ctlf=os.path.join(work,'bgmc_ctl.cir')
open(ctlf,'w').write(ctl)
o=subprocess.run(['ngspice','-b',ctlf],capture_output=True,text=True).stdout
shutil.rmtree(work)
t=[float(x) for x in re.findall(r'^MCTRIP \d+ (\S+)',o,re.M)]
print('trips mV:',' '.join(f'{x*1e3:.1f}' for x in t))
print(f'N={len(t)} mean={statistics.mean(t)*1e3:.2f} mV sigma={statistics.stdev(t)*1e3:.2f} mV min={min(t)*1e3:.1f} max={max(t)*1e3:.1f}')
