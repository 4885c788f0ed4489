esker-wake headroom: least vds - vdsat of the devices that must stay saturated, after the SAR search (DR-12)
* The bias code comes from a SAR search on op (sar_op.inc), then one op with HALF off, as in the ac bench.
* Printed in mV, each device's margin vds - vdss (PSP's saturation voltage; both are positive numbers
* for NMOS and PMOS alike) as sat_<name>_mv, and the least of them as sat_margin_min_mv with its device.
*
* How the devices are reached. Outside the drawn core (bias_mirror, idac6, sf_buffer, still schematic
* netlists) each device is read by name. Inside the core the devices are renumbered once it is
* extracted, so the core's devices are read through probes: one copy of each kind of unit (pair,
* cascode, tail, replica pair, replica cascode, replica tail), alone in this deck, whose gate, drain and
* source sit on ideal sources set to the core's node voltages (pins GP, SP, DP, TAIL, VBG, VTAIL, REP and
* the labelled inner nets XP, RX, RT); a probe at the same terminal voltages has the unit's vdss. The
* probes draw nothing from the core. Nominal devices only: the row draws no mismatch.
.include fixture_ss.sp
vsrc in 0 dc 0
rsp in rfinp 50
rsn in rfinn 50
* probes of the core's units (sizes as in xschem/lna_core.sch)
vpd_pair pd_pair 0 0
vpg_pair pg_pair 0 0
vps_pair ps_pair 0 0
xprobe_pair pd_pair pg_pair ps_pair 0 sg13_lv_nmos w=25u l=0.13u ng=4
vpd_casc pd_casc 0 0
vpg_casc pg_casc 0 0
vps_casc ps_casc 0 0
xprobe_casc pd_casc pg_casc ps_casc 0 sg13_lv_nmos w=25u l=0.13u ng=4
vpd_tail pd_tail 0 0
vpg_tail pg_tail 0 0
xprobe_tail pd_tail pg_tail 0 0 sg13_lv_nmos w=20u l=1u ng=4
vpd_rpair pd_rpair 0 0
vpg_rpair pg_rpair 0 0
vps_rpair ps_rpair 0 0
xprobe_rpair pd_rpair pg_rpair ps_rpair 0 sg13_lv_nmos w=25u l=0.13u ng=4
vpd_rcasc pd_rcasc 0 0
vpg_rcasc pg_rcasc 0 0
vps_rcasc ps_rcasc 0 0
xprobe_rcasc pd_rcasc pg_rcasc ps_rcasc 0 sg13_lv_nmos w=25u l=0.13u ng=4
vpd_rtail pd_rtail 0 0
vpg_rtail pg_rtail 0 0
xprobe_rtail pd_rtail pg_rtail 0 0 sg13_lv_nmos w=20u l=1u ng=4
.control
set num_threads=1
.include sar_op.inc
* the core's node voltages at the calibrated operating point, onto the probes
let tmp = v(xdut.xcore.xp)
set vxp = "$&tmp"
let tmp = v(xdut.xcore.rx)
set vrx = "$&tmp"
let tmp = v(xdut.xcore.rt)
set vrt = "$&tmp"
let tmp = v(xdut.gp)
set vgp = "$&tmp"
let tmp = v(xdut.sp)
set vsp = "$&tmp"
let tmp = v(xdut.dp)
set vdp = "$&tmp"
let tmp = v(xdut.tail)
set vtl = "$&tmp"
let tmp = v(xdut.vbg)
set vbg = "$&tmp"
let tmp = v(xdut.vtail)
set vvt = "$&tmp"
let tmp = v(rep)
set vrep = "$&tmp"
alter vpd_pair dc = $vxp
alter vpg_pair dc = $vgp
alter vps_pair dc = $vsp
alter vpd_casc dc = $vdp
alter vpg_casc dc = $vddv
alter vps_casc dc = $vxp
alter vpd_tail dc = $vtl
alter vpg_tail dc = $vvt
alter vpd_rpair dc = $vrx
alter vpg_rpair dc = $vbg
alter vps_rpair dc = $vrt
alter vpd_rcasc dc = $vrep
alter vpg_rcasc dc = $vddv
alter vps_rcasc dc = $vrx
alter vpd_rtail dc = $vrt
alter vpg_rtail dc = $vvt
op
* margins in mV: core units through their probes
let m_pair = (@n.xprobe_pair.nsg13_lv_nmos[vds] - @n.xprobe_pair.nsg13_lv_nmos[vdss]) * 1000
let m_cascode = (@n.xprobe_casc.nsg13_lv_nmos[vds] - @n.xprobe_casc.nsg13_lv_nmos[vdss]) * 1000
let m_tail = (@n.xprobe_tail.nsg13_lv_nmos[vds] - @n.xprobe_tail.nsg13_lv_nmos[vdss]) * 1000
let m_rep_pair = (@n.xprobe_rpair.nsg13_lv_nmos[vds] - @n.xprobe_rpair.nsg13_lv_nmos[vdss]) * 1000
let m_rep_cascode = (@n.xprobe_rcasc.nsg13_lv_nmos[vds] - @n.xprobe_rcasc.nsg13_lv_nmos[vdss]) * 1000
let m_rep_tail = (@n.xprobe_rtail.nsg13_lv_nmos[vds] - @n.xprobe_rtail.nsg13_lv_nmos[vdss]) * 1000
* bias_mirror: base copy (PMOS into IDAC), tail diode unit MD (drain above its gate by RT's drop), the
* VBG copy MX, the VBG branch's PMOS MPG, and the base's servo (pass device, VPB sink, second stage)
let m_base_copy = (@n.xdut.xbias.xmpb.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmpb.nsg13_lv_pmos[vdss]) * 1000
let m_tail_diode = (@n.xdut.xbias.xmd.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmd.nsg13_lv_nmos[vdss]) * 1000
let m_vbg_copy = (@n.xdut.xbias.xmx.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmx.nsg13_lv_nmos[vdss]) * 1000
let m_vbg_pmos = (@n.xdut.xbias.xmpg.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmpg.nsg13_lv_pmos[vdss]) * 1000
* the base's servo: its pass device MNP at X, the VPB sink MNV, the second stage MCS
let m_base_pass = (@n.xdut.xbias.xmnp.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmnp.nsg13_lv_nmos[vdss]) * 1000
let m_vpb_sink = (@n.xdut.xbias.xmnv.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmnv.nsg13_lv_nmos[vdss]) * 1000
let m_base_cs = (@n.xdut.xbias.xmcs.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmcs.nsg13_lv_pmos[vdss]) * 1000
* idac6: the binary current sources and the half-LSB unit (on into IDAC or dumped, they carry current)
let m_dac5 = (@n.xdut.xdac.xmu5.nsg13_lv_pmos[vds] - @n.xdut.xdac.xmu5.nsg13_lv_pmos[vdss]) * 1000
let m_dac4 = (@n.xdut.xdac.xmu4.nsg13_lv_pmos[vds] - @n.xdut.xdac.xmu4.nsg13_lv_pmos[vdss]) * 1000
let m_dac3 = (@n.xdut.xdac.xmu3.nsg13_lv_pmos[vds] - @n.xdut.xdac.xmu3.nsg13_lv_pmos[vdss]) * 1000
let m_dac2 = (@n.xdut.xdac.xmu2.nsg13_lv_pmos[vds] - @n.xdut.xdac.xmu2.nsg13_lv_pmos[vdss]) * 1000
let m_dac1 = (@n.xdut.xdac.xmu1.nsg13_lv_pmos[vds] - @n.xdut.xdac.xmu1.nsg13_lv_pmos[vdss]) * 1000
let m_dac0 = (@n.xdut.xdac.xmu0.nsg13_lv_pmos[vds] - @n.xdut.xdac.xmu0.nsg13_lv_pmos[vdss]) * 1000
let m_dach = (@n.xdut.xdac.xmuh.nsg13_lv_pmos[vds] - @n.xdut.xdac.xmuh.nsg13_lv_pmos[vdss]) * 1000
* sf_buffer: the followers
let m_follower_p = (@n.xdut.xbufp.xmf.nsg13_lv_nmos[vds] - @n.xdut.xbufp.xmf.nsg13_lv_nmos[vdss]) * 1000
let m_follower_n = (@n.xdut.xbufn.xmf.nsg13_lv_nmos[vds] - @n.xdut.xbufn.xmf.nsg13_lv_nmos[vdss]) * 1000
set least = none
let sat_margin_min_mv = 1e9
foreach n pair cascode tail rep_pair rep_cascode rep_tail base_copy tail_diode vbg_copy vbg_pmos base_pass vpb_sink base_cs dac5 dac4 dac3 dac2 dac1 dac0 dach follower_p follower_n
  let v = m_$n
  echo "sat_{$n}_mv = $&v"
  if v lt sat_margin_min_mv
    let sat_margin_min_mv = v
    set least = $n
  end
end
echo "least margin: $least"
print sat_margin_min_mv
.endc
.end
