* npn13G2 Nx=1, Nx=1, Nx=8 at VCE=0.7 V, common VBE swept; hbt_typ_mismatch
.lib {MODELS}/cornerHBT.lib hbt_typ_mismatch
VB b 0 0.6
VC1 c1 0 0.7
VC2 c2 0 0.7
VC3 c3 0 0.7
XQ1 c1 b 0 0 npn13G2 Nx=1
XQ2 c2 b 0 0 npn13G2 Nx=1
XQ3 c3 b 0 0 npn13G2 Nx=8
.end
