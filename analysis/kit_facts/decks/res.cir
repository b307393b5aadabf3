* rhigh / rppd w=0.5u l=50u, corner {CORNER}
.lib {MODELS}/cornerRES.lib {CORNER}
V1 a 0 1
V2 b 0 1
XR1 a 0 0 rhigh w=0.5e-6 l=50e-6 m=1 b=0
XR2 b 0 0 rppd w=0.5e-6 l=50e-6 m=1 b=0
.control
foreach t {TEMPS}
  option temp=$t
  op
  let r1 = -1/i(V1)
  let r2 = -1/i(V2)
  echo KV rhigh T=$t val=$&r1
  echo KV rppd T=$t val=$&r2
  destroy all
end
.endc
.end
