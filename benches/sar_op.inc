* SAR search on op (for the small-signal benches): HALF on while searching, one bit a step from the
* MSB, keep the trial bit while V(REP) > V(IREF) (replica current below 4 x IREF), then HALF off.
op
let vddv = v(vdd)
alter vhalf dc = $&vddv
let code = 0
let wt = 32
foreach bit vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = $&vddv
  op
  if v(rep) < v(iref)
    alter $bit dc = 0
  else
    let code = code + wt
  end
  let wt = wt / 2
end
alter vhalf dc = 0
op
let icore_ma = -i(vddl) * 1000
print code icore_ma
