esker-wake model, block bench: the DAC and the mirror by op at all 64 codes
* idac6 into bias_mirror, EN high, HALF off, the code forced by six sources. VTAIL and VBG load only
* gates, so the blocks alone give their DC. Prints, for each code:
*   bias_op  b5 b4 b3 b2 b1 b0, the current of the mirror's diode MD, base and DAC together (A),
*            VTAIL, VBG (V)
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
* the base's reference as in the LNA: Rref (two rppd units of cal_comparator's, 2u x 12.8u) from VDD
* carrying the SoC's 75 uA, sampled by bias_mirror with CMP_EN low (no comparator here)
xrref1 vdd rrm 0 rppd w=2u l=12.8u m=1 b=0
xrref2 rrm iref 0 rppd w=2u l=12.8u m=1 b=0
iref iref 0 75u
vcmpen cmp_en 0 0
xbias idac vtail vbg vpb iref cmp_en en vdd 0 bias_mirror
xdac b5 b4 b3 b2 b1 b0 half vpb idac en vdd 0 idac6
.control
set num_threads=1
op
let tmp = v(vdd)
set vddv = "$&tmp"
* code = 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0, counted up by six nested loops
foreach b5 0 1
 let lv = $b5 * $vddv
 alter vb5 dc = $&lv
 foreach b4 0 1
  let lv = $b4 * $vddv
  alter vb4 dc = $&lv
  foreach b3 0 1
   let lv = $b3 * $vddv
   alter vb3 dc = $&lv
   foreach b2 0 1
    let lv = $b2 * $vddv
    alter vb2 dc = $&lv
    foreach b1 0 1
     let lv = $b1 * $vddv
     alter vb1 dc = $&lv
     foreach b0 0 1
      let lv = $b0 * $vddv
      alter vb0 dc = $&lv
      op
      let imd = @n.xbias.xmd.nsg13_lv_nmos[ids]
      let vt = v(vtail)
      let vb = v(vbg)
      echo "bias_op $b5 $b4 $b3 $b2 $b1 $b0 $&imd $&vt $&vb"
     end
    end
   end
  end
 end
end
.endc
.end
