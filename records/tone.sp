LNA gain of one tone at 2.44 GHz against its power
.include ../design/lna.sp
.param emf=20m
* GAIN at gain x VDD: 1 high gain, 0 low gain
.param gain=1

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
VGAIN gain_drv 0 {gain*vdd}
RGAIN gain_drv gain 1k

* TONE
* EMF amplitude emf = sqrt(8 R_s P) for an available power P
VS emf 0 sin(0 {emf} 2.44e9)
RS emf rf_in 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(rf_out)
* 35 ns to settle, then 25 ns (61 periods) for the gain
tran 5p 60n 0 10p
wrdata tone.txt v(rf_in) v(rf_out)
.endc
.end
