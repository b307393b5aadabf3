* planted faults for the netlist-rules check: every element below is forbidden
.subckt bad vdd vss in out
B1 out vss V=v(in)*2
E1 out vss in vss 10
G1 out vss in vss 1u
S1 out vss in vss swmod
V1 in vss 1.2
R1 out vss 1k
XM1 out in vss vss sg13_hv_nmos w=1u l=1u
.model swmod sw vt=0.5
.ends
