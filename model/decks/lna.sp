esker-wake model: the whole LNA's gain at 2.44 GHz at every code, on transistors (the model's comparison)
* The LNA as the ac bench drives it (ideal balun, 50 ohm a side, the mixer model on each output, EN
* high, IREF on, CLK and CMP_EN low), with the code forced by the six bit sources and HALF off. At each
* code 0..63: op, then .ac at 2.44 GHz. Prints, for each code:
*   lna_code  b5 b4 b3 b2 b1 b0, the core current (VDDLNA pin, A), and the gain V(DP,DN)/V(RFINP,RFINN),
*             real and imaginary
.include header.spice
.include cells.spice
.include project.spice
vdd vdd 0 {vdd}
vddl vddlna 0 {vdd}
ven en 0 {vdd}
vclk clk 0 0
vcmpen cmp_en 0 0
iref iref 0 75u
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0
rmixp outp 0 1k
cmixp outp 0 200f
rmixn outn 0 1k
cmixn outn 0 200f
xdut rfinp rfinn outp outn en clk iref cmp cmp_en half b5 b4 b3 b2 b1 b0 rep vddlna vdd 0 esker_wake
vsrc in 0 dc 0 ac 1
ebalp srcp 0 in 0 0.5
ebaln srcn 0 in 0 -0.5
rsp srcp rfinp 50
rsn srcn rfinn 50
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
      let icore = -i(vddl)
      set icore = "$&icore"
      ac lin 1 2.44e9 2.44e9
      let g = (v(xdut.dp) - v(xdut.dn)) / (v(rfinp) - v(rfinn))
      let gr = real(g)
      let gi = imag(g)
      echo "lna_code $b5 $b4 $b3 $b2 $b1 $b0 $icore $&gr $&gi"
     end
    end
   end
  end
 end
end
.endc
.end
