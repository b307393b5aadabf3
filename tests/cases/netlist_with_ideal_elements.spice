* planted faults for the netlist-rules check: every line below but XM1 is forbidden
.include /somewhere/models.lib
.subckt bad vdd vss in out
B1 out vss V=v(in)*2
E1 out vss in vss 10
F1 out vss Vsense 2
G1 out vss in vss 1u
H1 out vss Vsense 1k
S1 out vss in vss swmod
W1 out vss Vsense cswmod
A1 in out dgate
V1 in vss 1.2
I1 vdd out 1u
R1 out vss 1k
XM1 out in vss vss sg13_hv_nmos w=1u l=1u
XU1 out in vss purse_undefined
.lib cornerMOShv.lib mos_tt
.model swmod sw vt=0.5
.model cswmod csw it=1m
.ends
