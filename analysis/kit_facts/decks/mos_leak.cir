* off-state leakage VGS=0, |VDS|=3.3 V, W/L=1u/10u, mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
VDN dn 0 3.3
VS s 0 3.3
VDP dp 0 0
XMN dn 0 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
XMP dp s s s sg13_hv_pmos w=1u l=10u ng=1 m=1
.control
foreach t 27 125
  option temp=$t
  op
  let ln = -i(VDN)
  let lp = i(VDP)
  echo KV leak dev=nmos T=$t val=$&ln
  echo KV leak dev=pmos T=$t val=$&lp
  destroy all
end
.endc
.end
