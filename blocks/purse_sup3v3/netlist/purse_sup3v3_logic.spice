* purse_sup3v3_or2 : y = a | b in the vddl domain (NOR2 + inverter, sg13_lv devices on vddl).
*   Used for hyst_on = good | hyst_dis: the hysteresis switch follows the filtered
*   comparator without a clock, and the controller can hold it in its rail-good
*   state during calibration and the trim search.
*   Pins: vddl vss a b y
.subckt purse_sup3v3_or2 vddl vss a b y
XMPA n1 a vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPB yb b n1 vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNA yb a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNB yb b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMIP y yb vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMIN y yb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends purse_sup3v3_or2
