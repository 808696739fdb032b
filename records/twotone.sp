LNA two-tone products against tone power
.include ../design/lna.sp
.param emf=11.247m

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
* GAIN high
VGAIN gain_drv 0 {vdd}
RGAIN gain_drv gain 1k

* TWO TONES
* EMF amplitude emf = sqrt(8 R_s P) each for an available power P a tone
VT1 emf1 0 sin(0 {emf} 2.43e9)
VT2 emf2 emf1 sin(0 {emf} 2.45e9)
RS emf2 rf_in 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
save v(rf_out)
* 20 ns for the input network and RG to settle, then 100 ns of whole periods
tran 5p 120n 0 10p
wrdata iip3.txt v(rf_out)
.endc
.end
