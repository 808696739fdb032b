LNA IIP3 from two -35 dBm tones at 2.43 and 2.45 GHz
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
* GAIN high: the specification's rows are in high gain
VGAIN gain_drv 0 {vdd}
RGAIN gain_drv gain 1k

* TWO TONES
* -35 dBm available each: EMF amplitude sqrt(8 R_s P) = 11.25 mV
VT1 emf1 0 sin(0 11.247m 2.43e9)
VT2 emf2 emf1 sin(0 11.247m 2.45e9)
RS emf2 rf_in 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
save v(rf_out)
* 20 ns for the input network and RG to settle, then 100 ns of whole periods. At the
* 10 ps limit trapezoidal integration read IIP3 within 0.11 dB of gear at 5 ps (gear at
* 10 ps: 0.26 dB) at tt; a 20 ps limit moved it by 1.4 dB (doc/design_notes.rst)
option method=trap
tran 5p 120n 0 10p
wrdata iip3.txt v(rf_out)
.endc
.end
