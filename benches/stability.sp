LNA two-port stability from 0.1 to 10 GHz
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
* GAIN high first, for the specification's row; then low, for the gain step's row
VGAIN gain_drv 0 {vdd}
RGAIN gain_drv gain 1k

* PORTS
* 50 ohm at both ports; RF_OUT is coupled to port 2 through an ideal DC block
VS1 emf1 0 dc 0 ac 1
RS1 emf1 rf_in 50
CBLK rf_out p2 1u
RS2 p2 emf2 50
VS2 emf2 0 dc 0 ac 0
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
ac dec 40 0.1e9 10e9
alter VS1 ac = 0
alter VS2 ac = 1
ac dec 40 0.1e9 10e9
let v1a = ac1.v(rf_in)
let v2a = ac1.v(p2)
let v1b = ac2.v(rf_in)
let v2b = ac2.v(p2)
wrdata s2p.txt v1a v2a v1b v2b
* LOW GAIN: the operating point is solved again with GAIN at VSS
alter VGAIN dc = 0
alter VS1 ac = 1
alter VS2 ac = 0
ac dec 40 0.1e9 10e9
alter VS1 ac = 0
alter VS2 ac = 1
ac dec 40 0.1e9 10e9
let v1a = ac3.v(rf_in)
let v2a = ac3.v(p2)
let v1b = ac4.v(rf_in)
let v2b = ac4.v(p2)
wrdata s2p_lo.txt v1a v2a v1b v2b
.endc
.end
