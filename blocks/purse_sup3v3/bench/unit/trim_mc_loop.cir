trim_mc_loop : one ngspice run over the Monte Carlo seeds; per seed: setseed, source the circuit, op, print
.control
{OSDI}
foreach seed {SEEDS}
  setseed $seed
  source {CIRCUIT}
  op
  let k = 0
  while k < 16
    let iu = @n.xdac.xu{$&k}.nsg13_hv_nmos[ids]
    echo "MEAS s{$seed}_iu{$&k}=$&iu"
    let k = k + 1
  end
  let k = 0
  while k < 6
    let ib = @n.xdac.xf{$&k}_0.nsg13_hv_nmos[ids]
    echo "MEAS s{$seed}_if{$&k}=$&ib"
    let k = k + 1
  end
  let ratio = v(vsd)/3.0
  echo "MEAS s{$seed}_ratio=$&ratio"
  destroy all
  remcirc
end
.endc
.end
