* hv nmos/pmos Id, gm/Id, Vth at |VDS|=1 V; corner {CORNER}; S=B=0, pmos gate/drain negative
.lib {MODELS}/cornerMOShv.lib {CORNER}
VGN gn 0 0.6
VGP gp 0 -0.6
VDN1 dn1 0 1
VDN2 dn2 0 1
VDP1 dp1 0 -1
VDP2 dp2 0 -1
XMN1 dn1 gn 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=1
XMN2 dn2 gn 0 0 sg13_hv_nmos w=2u l=10u ng=1 m=1
XMP1 dp1 gp 0 0 sg13_hv_pmos w=1u l=10u ng=1 m=1
XMP2 dp2 gp 0 0 sg13_hv_pmos w=2u l=10u ng=1 m=1
VDP3 dp3 0 -1
XMP3 dp3 gp 0 0 sg13_hv_pmos w=2u l=20u ng=1 m=1
.control
op
let vtn = @n.xmn1.nsg13_hv_nmos[vth]
let vtp = @n.xmp1.nsg13_hv_pmos[vth]
echo KV vth dev=nmos val=$&vtn
echo KV vth dev=pmos val=$&vtp
dc VGN 0.2 1.0 1m
let a1 = -i(VDN1)
let a2 = -i(VDN2)
let g1 = deriv(ln(a1))
let g2 = deriv(ln(a2))
foreach v 0.5 0.6 0.7
  meas dc x1 find a1 at=$v
  meas dc x2 find a2 at=$v
  meas dc y1 find g1 at=$v
  meas dc y2 find g2 at=$v
  echo KV id dev=nmos W=1u v=$v val=$&x1
  echo KV id dev=nmos W=2u v=$v val=$&x2
  echo KV gmid dev=nmos W=1u v=$v val=$&y1
  echo KV gmid dev=nmos W=2u v=$v val=$&y2
end
foreach ii 10n 50n
  meas dc z1 find v(gn) when a1=$ii
  meas dc z2 find v(gn) when a2=$ii
  echo KV vgs_at dev=nmos W=1u I=$ii val=$&z1
  echo KV vgs_at dev=nmos W=2u I=$ii val=$&z2
end
destroy all
dc VGP -0.2 -1.0 -1m
let a1 = i(VDP1)
let a2 = i(VDP2)
let a3 = i(VDP3)
let g1 = -deriv(ln(a1))
let g2 = -deriv(ln(a2))
foreach v 0.5 0.6 0.7
  meas dc x1 find a1 at=-$v
  meas dc x2 find a2 at=-$v
  meas dc y1 find g1 at=-$v
  meas dc y2 find g2 at=-$v
  echo KV id dev=pmos W=1u v=$v val=$&x1
  echo KV id dev=pmos W=2u v=$v val=$&x2
  echo KV gmid dev=pmos W=1u v=$v val=$&y1
  echo KV gmid dev=pmos W=2u v=$v val=$&y2
end
foreach ii 10n 50n
  meas dc z1 find v(gp) when a1=$ii
  meas dc z3 find v(gp) when a3=$ii
  echo KV vgs_at dev=pmos W=1u I=$ii val=$&z1
  echo KV vgs_at dev=pmos W=2uL20u I=$ii val=$&z3
end
.endc
.end
