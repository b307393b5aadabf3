* purse_sup3v3_io : level shifters between the vddl (~1.2 V) and vdd (3.3 V) domains
*
* purse_sup3v3_lsup : a (vddl logic) -> y (vdd logic, same polarity).
*   lv inverter on vddl makes ab; hv NMOS inputs (gates a / ab, driven straight
*   from 1.2 V logic) pull one side of a cross-coupled hv PMOS pair (long, weak)
*   down; y = hv inverter of node xa. No static current in either state.
*   Pins: vdd vss vddl a y
.subckt purse_sup3v3_lsup vdd vss vddl a y
XMIp ab a vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMIn ab a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN1 xa a  vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMN2 xb ab vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMP1 xa xb vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMP2 xb xa vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMOp y xa vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMOn y xa vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
.ends

* purse_sup3v3_lsdn : a (vdd logic, 0/3.3 V, 3.6 V tolerant) -> y (vddl logic, same polarity).
*   hv inverter on vddl (hv gate oxide takes 3.6 V; its PMOS is off when a > vddl),
*   then an lv inverter on vddl. Input threshold ~0.6 V (hv Vth).
*   Pins: vdd vss vddl a y   (vdd unused, kept for a uniform pin list)
.subckt purse_sup3v3_lsdn vdd vss vddl a y
XMI1p yb a vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMI1n yb a vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMI2p y yb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMI2n y yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
