LNA whole circuit with its logic: normal, detector and bias replica modes
.include ../design/lna.sp

* SUPPLY
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0

* CONTROL
* Normal mode in reset until 0.18 us; TEST_EN up at 0.2 us with SEL low (detector);
* SEL up at 1.1 us (bias replica)
VRST rst_drv 0 pwl(0 0 0.18u 0 0.181u {vdd})
RRST rst_drv rst_n 1k
VCLK clk_drv 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
RCLK clk_drv clk 1k
VTEN ten_drv 0 pwl(0 0 0.2u 0 0.201u {vdd})
RTEN ten_drv test_en 1k
VSEL sel_drv 0 pwl(0 0 1.1u 0 1.101u {vdd})
RSEL sel_drv sel 1k

* TONE
* -30 dBm available (EMF amplitude 20 mV) in normal mode from 0.1 to 0.175 us and in
* detector mode from 0.85 to 1.1 us; the envelope steps are 1 ns
VENV env 0 pwl(0 0 0.1u 0 0.101u 1 0.175u 1 0.176u 0 0.85u 0 0.851u 1 1.1u 1 1.101u 0)
BTONE emf 0 v = 0.02 * v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
RS emf rf_in 50
CL rf_out 0 150f

* TESTER
* Voltmeter (1 MOhm, 2 pF) throughout; from 1.22 us, after SW_DET has opened, it
* also forces 0.30 V and reads the replica current
RTEST test 0 1meg
CTEST test 0 2p
VFORCE force 0 0.3
SFORCE test force fmode 0 swforce
VFMODE fmode 0 pwl(0 0 1.22u 0 1.221u 1)
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e13

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n lna

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(rf_out) v(test) i(vforce) v(xdut.sw_det) v(xdut.sw_rep) v(xdut.det_en)
save @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xdet.xmn1.nsg13_lv_nmos[ids] @n.xdut.xcore.xdet.xmn2.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xdet.xmnb.nsg13_lv_nmos[ids] @n.xdut.xcore.xdet.xmsq.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xdet.xmrp.nsg13_lv_nmos[ids] @n.xdut.xcore.xdet.xmnc2.nsg13_lv_nmos[ids]
* trtol=2 holds the step to about 44 points a period of the tone by truncation error
* alone, so the tone-off parts run with long steps
option trtol=2
tran 1n 1.4u 0 1n
let i_core = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids]
let i_detref = @n.xdut.xcore.xdet.xmn1.nsg13_lv_nmos[ids]
let i_det = i_detref + @n.xdut.xcore.xdet.xmn2.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdet.xmnb.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdet.xmsq.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdet.xmrp.nsg13_lv_nmos[ids] + @n.xdut.xcore.xdet.xmnc2.nsg13_lv_nmos[ids]
let i_test = i(vforce)
let sw_det = v(xdut.sw_det)
let sw_rep = v(xdut.sw_rep)
let det_en = v(xdut.det_en)
wrdata whole.txt v(rf_in) v(rf_out) v(test) i_det i_core i_test sw_det sw_rep det_en i_detref
.endc
.end
