* MC driver for res_mc_ckt.cir
.control
let n = 1
while n <= {NMC}
  setseed $&n
  source res_mc_ckt.cir
  op
  let rat = i(V2)/i(V1)
  let r1 = -1/i(V1)
  echo KV rratio seed=$&n val=$&rat r1=$&r1
  destroy all
  remcirc
  let n = n + 1
end
.endc
.end
