trim_dc : purse_sup3v3_trimdac DC bench (unit and fine currents vs vs and vddl, switch drop, off leakage)
{MODELS}
{NETLIST}
.temp {TEMP}
* bias: ideal PTAT 50 nA into a diode-connected 2u/20u hv pmos -> pbias
Vdd vdd 0 3.3
Ib pbias 0 {50n*({TEMP}+273.15)/300.15}
XPB pbias pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
Vvs vs 0 0.95
* vddl rail and the enables (logic high = vddl)
Vddl vddl 0 1.2
Veu enu 0 1.2
Vef enf 0 1.2
XDAC vdd 0 vs pbias vddl vddl enu enu enu enu enu enu enu enu enu enu enu enu enu enu enu enu enf enf enf enf enf enf purse_sup3v3_trimdac
.control
* on-state sweep: vddl (= enable high level) x vs
foreach vl 1.05 1.2 1.35
  alter vddl dc=$vl
  alter veu dc=$vl
  alter vef dc=$vl
  foreach vv 0.85 0.95 1.05
    alter vvs dc=$vv
    op
    let k = 0
    while k < 16
      let iu = @n.xdac.xu{$&k}.nsg13_hv_nmos[ids]
      echo "MEAS iu{$&k}_{$vl}_{$vv}=$&iu"
      let k = k + 1
    end
    let k = 0
    while k < 6
      let ib = @n.xdac.xf{$&k}_0.nsg13_hv_nmos[ids]
      echo "MEAS if{$&k}_{$vl}_{$vv}=$&ib"
      let k = k + 1
    end
    let vsw = v(xdac.s0)
    echo "MEAS vsw_{$vl}_{$vv}=$&vsw"
    let vsr = v(xdac.srm)
    echo "MEAS vsr_{$vl}_{$vv}=$&vsr"
    let vnref = v(xdac.nref)
    echo "MEAS vnref_{$vl}_{$vv}=$&vnref"
  end
end
* all enables 0: total current into vs (vddl 1.2 V), at vs = 0.85 and 1.05 V
alter vddl dc=1.2
alter veu dc=0
alter vef dc=0
foreach vv 0.85 1.05
  alter vvs dc=$vv
  op
  let ioff = -i(vvs)
  echo "MEAS ioff_vs_{$vv}=$&ioff"
  let ivl = -i(vddl)
  echo "MEAS ioff_vddl_{$vv}=$&ivl"
end
.endc
.end
