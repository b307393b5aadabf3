* A small hardened-netlist CDL for tests/test_stdcell_leak.py: the form the controller flow
* writes (OpenROAD's CDL: one .SUBCKT, instance lines continued with +).

.SUBCKT small_ctrl clk d rst_n q VDD VSS
Xdecap_1 VDD VSS sg13g2_decap_8
Xdecap_2 VDD VSS
+ sg13g2_decap_8
Xfill_1 VDD VSS sg13g2_fill_1
X_01_ n1 d q VDD VSS sg13g2_nand2_1
X_02_ n2 n1 VDD VSS sg13g2_inv_1
X_03_ q clk n2 rst_n VDD
+ VSS sg13g2_dfrbpq_1
X_04_ n3 clk q rst_n VDD VSS sg13g2_dfrbpq_1
.ENDS
