Known-answer case: a 2.44 GHz tone through a series-resonant network like the LNA's input
* 50 ohm source; Lg 9.3 nH with its Q = 10 loss (14.26 ohm at 2.44 GHz); Ct 0.41 pF to
* ground. The network's Q at the tone is near 3, as the input match's. The test writes the
* sign-off options and the tone bench's own option and tran lines in place of the markers.
* The tone runs 8 ns, so the start-up transient (2L/R = 0.29 ns) has died out before the
* 4.1 ns window (10 periods) at its end.
VS emf 0 sin(0 20m 2.44e9)
RS emf in 50
L1 in mid 9.3n
R1 mid g 14.26
C1 g 0 0.41p
.control
set wr_singlescale
set wr_vecnames
* OPTIONS
* TRAN
wrdata tone.txt v(emf) v(g)
.endc
.end
