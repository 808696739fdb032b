LNA noise figure at 2.44 GHz, in high gain and in low gain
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
* GAIN high first, for the specification's rows; then low, for the gain step's row
VGAIN gain_drv 0 {vdd}
RGAIN gain_drv gain 1k

* PORTS
* The source resistor is noiseless: F = 1 + onoise^2 / (4 k T0 R_s |H|^2)
VS src 0 dc 0 ac 1
RS src rf_in 50 noisy=0
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
ac lin 1 2.44e9 2.44e9
wrdata gain.txt v(rf_out)
noise v(rf_out) VS lin 1 2.44e9 2.44e9
wrdata noise.txt onoise_spectrum
* LOW GAIN: the operating point is solved again with GAIN at VSS
alter vgain dc = 0
ac lin 1 2.44e9 2.44e9
wrdata gain_lo.txt v(rf_out)
noise v(rf_out) VS lin 1 2.44e9 2.44e9
wrdata noise_lo.txt onoise_spectrum
.endc
.end
