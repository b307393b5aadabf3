* op check (ngspice expands $PDK_ROOT in the .lib and pre_osdi paths: export it first)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../netlist/purse_sup3v3_bgcomp.spice
VDD vdd 0 3.6
VS vs 0 1.05
X1 vdd 0 vs out purse_sup3v3_bgcomp
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
op

print v(x1.c1) v(x1.c2) v(x1.e) v(x1.e2) v(x1.vcas) v(x1.n1) v(x1.n2) v(x1.o1) v(out) i(VDD)
print @n.x1.xmpc.nsg13_hv_pmos[ids] @n.x1.xmns.nsg13_hv_nmos[ids] @n.x1.xmp2.nsg13_hv_pmos[ids] @n.x1.xmp1.nsg13_hv_pmos[ids] @n.x1.xmf.nsg13_hv_pmos[vgs] @n.x1.xmc2.nsg13_hv_nmos[vgs]
dc VS 1.0 1.1 0.001
meas dc trip when v(out)=1.8
.endc
.end
