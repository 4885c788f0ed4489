* coil: lumped model of a series matching coil (the gate coils Lg), outside the drawn core.
* Ports: P N.  Parameters: l (henry), q (quality factor at 2.4 GHz, 30 for the gate coils).
* A series R sets the loss at the frequency where Q is stated:
*   Q = omega*L/R  at  f = 2.4 GHz   =>   R = 2*pi*2.4 GHz * L / Q
* (a constant R, so Q grows with f: an optimistic model away from the band, exact at 2.4 GHz).
.subckt coil P N l=5n q=30
L1 P m {l}
R1 m N {2*3.141592653589793*2.4e9*l/q}
.ends coil
