LNA gain at 2.44 GHz with the drawn core
.include ../design/lna.sp
.include ../build/lna_ctrl.sp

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

* PORTS
VS src 0 dc 0 ac 1
RS src rf_in 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
ac lin 81 2.36e9 2.52e9
let s11 = db(2*v(rf_in) - 1)
let gain = db(v(rf_out)/v(rf_in))
meas ac m_gain find gain at=2.44e9
meas ac m_s11 max s11 from=2.40e9 to=2.48e9
echo "gain_db = $&m_gain"
echo "s11_db = $&m_s11"
.endc
.end
