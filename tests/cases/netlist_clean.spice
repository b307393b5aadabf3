* clean twin for the netlist-rules tests: kit devices and subcircuits defined here only
.subckt purse_t_inv vdd vss a y
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMN y a vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends purse_t_inv

.subckt purse_t_top vdd vss in out
XI1 vdd vss in mid purse_t_inv
XI2 vdd vss mid out purse_t_inv      ; inline comment
XR1 out vss vss rhigh w=1e-6 l=100e-6 m=1 b=0
XC1 out vss cap_cmim w = 10e-6 l = 10e-6 m=1
XQ1 vss in vss vss npn13G2
+ Nx=1
.ends
