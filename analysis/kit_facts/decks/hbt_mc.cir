* MC driver for hbt_mc_ckt.cir: VBE of each device at Ic=100 nA (sweep + interpolate)
.control
let n = 1
while n <= {NMC}
  setseed $&n
  source hbt_mc_ckt.cir
  dc VB 0.45 0.7 0.2m
  let i1 = -i(VC1)
  let i2 = -i(VC2)
  let i3 = -i(VC3)
  meas dc v1 find v(b) when i1=100n
  meas dc v2 find v(b) when i2=100n
  meas dc v3 find v(b) when i3=100n
  let d11 = v1-v2
  let d18 = v1-v3
  echo KV dvbe seed=$&n d11=$&d11 d18=$&d18 vbe1=$&v1
  destroy all
  remcirc
  let n = n + 1
end
.endc
.end
