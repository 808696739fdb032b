LNA compression in low gain: a -10 dBm tone at 2.44 GHz against the small-signal gain
.include ../design/lna.sp

* SUPPLY AND CONTROL
* Normal mode: RST_N low, clock and test inputs at rest
VDD vdd 0 {vdd}
VRST rst_drv 0 0
RRST rst_drv rst_n 1k
VCLK clk_drv 0 0
RCLK clk_drv clk 1k
VTEN ten_drv 0 0
RTEN ten_drv test_en 1k
VSEL sel_drv 0 0
RSEL sel_drv sel 1k
VEN en_drv 0 {vdd}
REN en_drv en 1k
* GAIN low: the row is the low-gain mode's
VGAIN gain_drv 0 0
RGAIN gain_drv gain 1k

* TONE
* -10 dBm available: EMF amplitude sqrt(8 R_s P) = 0.2 V; the same source carries the
* .ac stimulus for the small-signal gain
VS emf 0 dc 0 ac 1 sin(0 0.2 2.44e9)
RS emf rf_in 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
ac lin 1 2.44e9 2.44e9
wrdata ac_lo.txt v(rf_in) v(rf_out)
save v(rf_in) v(rf_out)
* 20 ns for the input network and RG to settle, then 25 periods (10.25 ns) for the gain.
* Trapezoidal integration does not damp the tone as gear does (tests/test_tone_integration.py)
* and needed 3858 points at tt against gear's 4986 at the same 10 ps limit
option method=trap
tran 5p 30.5n 0 10p
wrdata comp_lo.txt v(rf_in) v(rf_out)
.endc
.end
