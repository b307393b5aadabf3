* MC driver for {CKT}: dI/I of each pair
.control
let n = 1
while n <= {NMC}
  setseed $&n
  source {CKT}
  op
  let da = 2*(i(VA1)-i(VA2))/(i(VA1)+i(VA2))
  let db = 2*(i(VB1)-i(VB2))/(i(VB1)+i(VB2))
  let ia = abs(i(VA1))
  let ib = abs(i(VB1))
  echo KV dI seed=$&n a=$&da b=$&db ia=$&ia ib=$&ib
  destroy all
  remcirc
  let n = n + 1
end
.endc
.end
