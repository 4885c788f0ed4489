* Re Zin known answer with a negative window below 0.5 GHz alone, included by zin_cm_dip.sp (which sets
* .param r1 r2 c1 r3 l1): a symmetric one-port, each pin to ground through
*   Zh = r1 + (r2 || c1) + (r3 || l1)
* With r1 < 0, Re Zh = r1 + r2/(1 + (w r2 c1)^2) + r3 (w l1)^2/(r3^2 + (w l1)^2) starts at r1 + r2 > 0,
* dips below zero where c1 has shorted r2 and l1 not yet opened onto r3, and ends near r1 + r3 > 0:
* the shape of DR-13's common-mode input, which a check from 0.5 GHz up did not see.
*   Zin,cm = Vcm/(Ip + In) = Zh/2
rp1 rfinp mp {r1}
rp2 mp mp2 {r2}
cp1 mp mp2 {c1}
rp3 mp2 0 {r3}
lp1 mp2 0 {l1}
rn1 rfinn mn {r1}
rn2 mn mn2 {r2}
cn1 mn mn2 {c1}
rn3 mn2 0 {r3}
ln1 mn2 0 {l1}
