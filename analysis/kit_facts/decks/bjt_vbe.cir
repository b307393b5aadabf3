* npn13G2 VBE and beta vs Ic at VCE=0.7 V (VBE swept, interpolated); corner {CORNER}
.lib {MODELS}/cornerHBT.lib {CORNER}
VB b 0 0.6
VB1 b b1 0
VB8 b b8 0
VC1 c1 0 0.7
VC8 c8 0 0.7
XQ1 c1 b1 0 0 npn13G2 Nx=1
XQ8 c8 b8 0 0 npn13G2 Nx=8
.control
foreach t {TEMPS}
  option temp=$t
  dc VB 0.3 0.95 0.5m
  let ic1 = -i(VC1)
  let ic8 = -i(VC8)
  let ib1 = i(VB1)
  foreach ii 20n 50n 100n 200n 1u
    meas dc vbe find v(b) when ic1=$ii
    meas dc ibx find ib1 when ic1=$ii
    echo KV vbe1 T=$t I=$ii val=$&vbe
    echo KV ib1 T=$t I=$ii val=$&ibx
  end
  meas dc vbe8 find v(b) when ic8=100n
  echo KV vbe8 T=$t I=100n val=$&vbe8
  destroy all
end
.endc
.end
