esker-wake lna_core alone: replica current against an eighth of the tail's; GP and GN input capacitance
* The core alone on ideal sources. EN high; VDD, DP, DN and REP on {vdd} (0 V sources as ammeters, the
* cascode drains where the load coils' centre tap holds them); SP and SN tied to TAIL (the degeneration
* coils' DC path); GP and GN at VBG (the gate resistors' DC path). The bias stands where calibration
* and the VBG branch put it (architecture, "Signal path and calibration loop"): VTAIL so that the core
* current is 32 x 75 uA = 2.4 mA, VBG so that the tail's Vds is 0.30 V. Both are found by bisection on
* op, twice each, VTAIL first; the search keeps its state in shell variables.
*
* Figures:
*   replica_err_pct     |I(REP) / (I(DP) + I(DN)) x 8 - 1| in %: how far the replica (4 pair, 2 cascode
*                       and 4 tail units) misreads an eighth of the core current that the SAR trims
*   replica_err_signed_pct  the same with its sign (reported)
*   cin_gp_ff, cin_gn_ff    Im(Y)/omega at GP and at GN, 2.44 GHz, the other gate held at its bias
*   cin_mismatch_ff     |cin_gp_ff - cin_gn_ff|: the two sides' devices are alike, so this is the
*                       difference of their wiring; on the schematic netlist it is zero
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbtail vtail 0 0.55
vbbg vbg 0 0.85
vgp gp 0 0.85 ac 0
vgn gn 0 0.85 ac 0
vdp vdd dp 0
vdn vdd dn 0
vrep vdd rep 0
vsp sp tail 0
vsn sn tail 0
xdut gp gn sp sn tail dp dn vbg vtail rep en vdd 0 lna_core
.control
set num_threads=1
op
let tmp = v(vdd)
set vddv = "$&tmp"
set vt = 0.55
set vb = 0.85
foreach round 1 2
  * VTAIL: core current 2.4 mA
  set lo = 0.30
  set hi = 1.00
  repeat 24
    let tmp = ($lo + $hi) / 2
    set vt = "$&tmp"
    alter vbtail dc = $vt
    op
    if (i(vdp) + i(vdn)) gt 2.4e-3
      set hi = $vt
    else
      set lo = $vt
    end
  end
  * VBG (and the gates): tail Vds 0.30 V
  set lo = 0.40
  set hi = $vddv
  repeat 24
    let tmp = ($lo + $hi) / 2
    set vb = "$&tmp"
    alter vbbg dc = $vb
    alter vgp dc = $vb
    alter vgn dc = $vb
    op
    if v(tail) gt 0.30
      set hi = $vb
    else
      set lo = $vb
    end
  end
end
op
let icore_ma = (i(vdp) + i(vdn)) * 1000
let irep_ua = i(vrep) * 1e6
let vtail_v = $vt
let vbg_v = $vb
let vtl_ds = v(tail)
let vrt = v(xdut.rt)
let vxp = v(xdut.xp)
let vrx = v(xdut.rx)
let err = (i(vrep) * 8 / (i(vdp) + i(vdn)) - 1) * 100
let replica_err_signed_pct = err
let replica_err_pct = abs(err)
print icore_ma irep_ua vtail_v vbg_v vtl_ds vrt vxp vrx
print replica_err_signed_pct replica_err_pct
* input capacitance of each gate at 2.44 GHz: 1 V of ac on one gate, the other at its bias
alter @vgp[acmag] = 1
ac lin 1 2.44e9 2.44e9
let cgp = imag(-i(vgp)) / (2 * pi * 2.44e9) * 1e15
set cgpv = "$&cgp"
alter @vgp[acmag] = 0
alter @vgn[acmag] = 1
ac lin 1 2.44e9 2.44e9
let cgn = imag(-i(vgn)) / (2 * pi * 2.44e9) * 1e15
let cin_gp_ff = $cgpv
let cin_gn_ff = cgn
let cin_mismatch_ff = abs(cin_gp_ff - cin_gn_ff)
print cin_gp_ff cin_gn_ff cin_mismatch_ff
.endc
.end
