LNA gain, input match and noise figure against frequency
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
* GAIN high
VGAIN gain_drv 0 {vdd}
RGAIN gain_drv gain 1k

* PORTS
* Noiseless source resistor, as in the noise bench
VS src 0 dc 0 ac 1
RS src rf_in 50 noisy=0
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

* rfeed: resistance added in series between Lg and the core's G port, to price the
* drawn G feed that the C-only extraction does not see (signoff sim ... --at rfeed=R);
* added to Lg's loss resistor below, none unless set
.param rfeed=0
.csparam rfeed={rfeed}

.control
let r_lg = @r.xdut.xlg.r1[resistance] + rfeed
alter r.xdut.xlg.r1 resistance = $&r_lg
set wr_singlescale
set wr_vecnames
ac lin 161 1.6e9 3.2e9
wrdata sweep_ac.txt v(rf_in) v(rf_out)
noise v(rf_out) VS lin 161 1.6e9 3.2e9
setplot noise1
wrdata sweep_noise.txt onoise_spectrum
.endc
.end
