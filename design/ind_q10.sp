* Lumped inductor with Q = 10 at 2.44 GHz. The kit has no inductor model, so the
* loss is a frequency-independent series resistor R = w0 L / 10 (worst at f0).
.subckt ind_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.44e9*l/10}
.ends ind_q10
