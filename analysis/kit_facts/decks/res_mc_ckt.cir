* two identical rhigh w=1u l=50u, res_typ_mismatch
.lib {MODELS}/cornerRES.lib res_typ_mismatch
V1 a 0 1
V2 b 0 1
XR1 a 0 0 rhigh w=1e-6 l=50e-6 m=1 b=0
XR2 b 0 0 rhigh w=1e-6 l=50e-6 m=1 b=0
.end
