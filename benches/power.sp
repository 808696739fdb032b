LNA normal-mode supply power
.include ../design/lna.sp

* SUPPLY
* The run starts from the operating point with the supply up. The reference already
* runs there, because its start-up leg leaves no zero-current solution; the startup
* bench covers the ramp.
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0

* CONTROL
* RST_N low holds normal mode; the 32 MHz clock runs as it does in the system
VRST rst_drv 0 0
RRST rst_drv rst_n 1k
VCLK clk_drv 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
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
RS rf_in 0 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

* WINDOWS
* Times in ns: 8 whole clock periods between quiet points of the clock, after 3 periods
* of clocking; the halves agree when the bias has settled
.param win_a = 117.75
.param win_b = 367.75
.param win_m = {(win_a + win_b)/2}
.csparam win_a = {win_a}
.csparam win_b = {win_b}
.csparam win_m = {win_m}

.control
set wr_singlescale
set wr_vecnames
* The core current is read across the series loss resistor of Ls, from the top's own
* nets (lna_core is simulated extracted, where its devices are renumbered), as the whole
* run reads it; the post line averages it over the same window
save i(vidd) vdd v(xdut.xls.mid)
tran 1n 0.5u 0 5n
let p_vdd = v(vdd) * i(vidd)
let t_a = win_a * 1n
let t_b = win_b * 1n
let t_m = win_m * 1n
meas tran m_power avg p_vdd from=$&t_a to=$&t_b
meas tran m_early avg p_vdd from=$&t_a to=$&t_m
meas tran m_late avg p_vdd from=$&t_m to=$&t_b
let power = m_power * 1e3
let drift = (m_late - m_early) * 1e6
echo "power_mw = $&power"
echo "power_drift_uw = $&drift"
let i_vdd = i(vidd)
let i_ls = v(xdut.xls.mid) / @r.xdut.xls.r1[resistance]
wrdata power.txt i_vdd i_ls
echo "window $&win_a $&win_b" > power_windows.txt
.endc
.end
