LNA normal mode, blocks apart: TEST leakage into a forced 0.30 V and the detector's supply current
.include ../design/lna_core.sp
.include ../design/lna_bias.sp
.include ../design/lna_mux.sp
.include ../build/lna_ctrl.sp

* SUPPLY
* lna_core's VDD pin has its own ammeter. In normal mode it feeds only the detector,
* the replica's mirror and switches and the cascode gate's resistor, all off or idle,
* so its current bounds the detector's from above.
VDD vdd 0 {vdd}
VCORE vdd vdd_core 0

* CONTROL
* Logic in reset with the clock running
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

* BLOCKS
* D at VDD and S at VSS as through the load and Ls, which carry no DC of their own
XCORE vdd_core 0 g 0 vdd ib_core det_en vdet rep_en irep vdd lna_core
XBIAS vdd 0 en ib_core lna_bias
XMUX vdd 0 vdet irep test sw_det sw_rep lna_mux
XCTRL vdd 0 clk rst_n en test_en sel det_en rep_en sw_det sw_rep lna_ctrl

* TESTER
VFORCE test 0 0.3

.control
save i(vcore) i(vforce)
tran 1n 250n 0 5n
* 4 whole clock periods from a quiet point, after the logic has clocked 4 periods
meas tran m_core avg i(vcore) from=118.75n to=243.75n
meas tran m_test avg i(vforce) from=118.75n to=243.75n
let idet = m_core * 1e6
let itest = abs(m_test) * 1e9
echo "idet_off_ua = $&idet"
echo "itest_leak_na = $&itest"
.endc
.end
