* S11 known answer, included by zin_*.sp (which set .param r1 r2 c1): a symmetric RC one-port,
* each pin to ground through Zh = r1 + (r2 || c1), so that
*   Zin,dm = V(rfinp,rfinn)/Idm = 2*Zh     and     Zin,cm = Vcm/(Ip + In) = Zh/2
rp1 rfinp mp {r1}
rp2 mp 0 {r2}
cp1 mp 0 {c1}
rn1 rfinn mn {r1}
rn2 mn 0 {r2}
cn1 mn 0 {c1}
