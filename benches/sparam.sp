LNA gain and input match at 2.44 GHz, in high gain and in low gain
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
* GAIN high first, for the specification's rows; then low, for the gain step's rows
VGAIN gain_drv 0 {vdd}
RGAIN gain_drv gain 1k

* PORTS
VS src 0 dc 0 ac 1
RS src rf_in 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
ac lin 81 2.36e9 2.52e9
wrdata band_hi.txt v(rf_in) v(rf_out)
let s11 = db(2*v(rf_in) - 1)
let gain = db(v(rf_out)/v(rf_in))
meas ac m_gain find gain at=2.44e9
meas ac m_s11 max s11 from=2.40e9 to=2.48e9
echo "gain_db = $&m_gain"
echo "s11_db = $&m_s11"
* LOW GAIN: the operating point is solved again with GAIN at VSS
alter vgain dc = 0
ac lin 81 2.36e9 2.52e9
wrdata band_lo.txt v(rf_in) v(rf_out)
let s11 = db(2*v(rf_in) - 1)
let gain = db(v(rf_out)/v(rf_in))
meas ac m_gain_lo find gain at=2.44e9
meas ac m_s11_lo max s11 from=2.40e9 to=2.48e9
* ac1 is the high-gain run's plot
let m_step = ac1.m_gain - m_gain_lo
echo "gain_lo_db = $&m_gain_lo"
echo "s11_lo_db = $&m_s11_lo"
echo "gain_step_db = $&m_step"
.endc
.end
