* SAR search on op (for the small-signal benches): HALF on while searching, one bit a step from the
* MSB, keep the trial bit while V(REP) is above V(IREF) (replica current below 4 x IREF), then HALF off.
* Each op makes a new plot, so the search's state is kept in shell variables (set), not vectors.
op
let tmp = v(vdd)
set vddv = "$&tmp"
set code = 0
set wt = 32
alter vhalf dc = $vddv
foreach bit vb5 vb4 vb3 vb2 vb1 vb0
  alter $bit dc = $vddv
  op
  if v(rep) lt v(iref)
    alter $bit dc = 0
  else
    let tmp = $code + $wt
    set code = "$&tmp"
  end
  let tmp = $wt / 2
  set wt = "$&tmp"
end
alter vhalf dc = 0
op
let code = $code
let icore_ma = -i(vddl) * 1000
print code icore_ma
