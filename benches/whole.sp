LNA whole circuit with its logic: normal, detector and bias replica modes, and the exit
.include ../design/lna.sp

* TIMELINE
* Times in ns. Rising clock edges at e(n); q(n) is a quiet point of the clock, 7.75 ns
* before edge n+1, and every window that averages the supply current spans whole clock
* periods between quiet points, so the logic's switching current cancels. Inputs change
* 4.75 ns before an edge. The logic raises DET_EN 2 edges after it samples TEST_EN and
* closes SW_DET 8 edges later; a change of SEL opens SW_DET 2 edges after its sample,
* with REP_EN, and closes SW_REP 2 edges later; TEST_EN falling opens the switches 2 edges
* after its sample and drops the enables 2 edges later.
.param tc = 31.25
.param q0 = 24
.func e(n) {0.5 + n*tc}
.func q(n) {q0 + n*tc}
.func next_q(t) {q(ceil((t - q0)/tc))}
.func next_edge(t) {ceil((t + 4.75 - 0.5)/tc)}
* The detector's follower slews TEST up in about 0.1 us after SW_DET closes; after the
* tone starts, TEST settles with the detector's 5 ns filter
.param tset_off = 150
.param tset_on = 50
* Gain windows: 61 periods of 2.44 GHz
.param tg = 25

* Normal mode: reset released at 20 ns, supply and V(TEST) reference, then the tone
.param base_a = {q(1)}
.param base_b = {q(3)}
.param tone1 = {base_b + 2}
.param gain1_a = {tone1 + 5}
.param gain1_b = {gain1_a + tg}
* Detector mode
.param n_ten = {next_edge(gain1_b + 1)}
.param ten_rise = {e(n_ten) - 4.75}
.param off_a = {next_q(e(n_ten + 10) + tset_off)}
.param off_b = {off_a + 2*tc}
.param tone2 = {off_b + 2}
.param on_a = {tone2 + tset_on}
.param on_b = {on_a + tg}
* Replica mode: the tester forces 0.30 V from the edge between SW_DET opening and SW_REP
* closing, and keeps it after the exit
.param n_sel = {next_edge(on_b + 1)}
.param sel_rise = {e(n_sel) - 4.75}
.param force_on = {e(n_sel + 3)}
.param rep_a = {q(n_sel + 6)}
.param rep_b = {rep_a + 2*tc}
* Exit to normal mode: windows from texit after the enables drop, the tone last
.param texit = 80
.param n_tex = {n_sel + 9}
.param ten_fall = {e(n_tex) - 4.75}
.param exit_a = {next_q(e(n_tex + 4) + texit)}
.param exit_b = {exit_a + 2*tc}
.param tone3 = {exit_b + 2}
.param gain3_a = {tone3 + 5}
.param gain3_b = {gain3_a + tg}
.param t_stop = {gain3_b + 3}

* SUPPLY
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0

* CONTROL
VRST rst_drv 0 pwl(0 0 20n 0 21n {vdd})
RRST rst_drv rst_n 1k
VCLK clk_drv 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
RCLK clk_drv clk 1k
VTEN ten_drv 0 pwl(0 0 {ten_rise*1n} 0 {(ten_rise + 1)*1n} {vdd} {ten_fall*1n} {vdd}
+ {(ten_fall + 1)*1n} 0)
RTEN ten_drv test_en 1k
VSEL sel_drv 0 pwl(0 0 {sel_rise*1n} 0 {(sel_rise + 1)*1n} {vdd})
RSEL sel_drv sel 1k
VEN en_drv 0 {vdd}
REN en_drv en 1k

* TONE
* -30 dBm available (EMF amplitude 20 mV), on only around its windows; 1 ns envelope steps
VENV env 0 pwl(0 0 {tone1*1n} 0 {(tone1 + 1)*1n} 1 {gain1_b*1n} 1 {(gain1_b + 1)*1n} 0
+ {tone2*1n} 0 {(tone2 + 1)*1n} 1 {on_b*1n} 1 {(on_b + 1)*1n} 0
+ {tone3*1n} 0 {(tone3 + 1)*1n} 1 {gain3_b*1n} 1 {(gain3_b + 1)*1n} 0)
BTONE emf 0 v = 0.02 * v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
RS emf rf_in 50
CL rf_out 0 150f

* TESTER
* Voltmeter (1 MOhm, 2 pF) throughout, and a 0.30 V force from force_on; VTPIN reads
* the pin's own current, without the voltmeter's
RTEST tst 0 1meg
CTEST tst 0 2p
VFORCE force 0 0.3
SFORCE tst force fmode 0 swforce
VFMODE fmode 0 pwl(0 0 {force_on*1n} 0 {(force_on + 1)*1n} 1)
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e13
VTPIN tst test 0

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en lna

.csparam tc = {tc}
.csparam q0 = {q0}
.csparam base_a = {base_a}
.csparam base_b = {base_b}
.csparam gain1_a = {gain1_a}
.csparam gain1_b = {gain1_b}
.csparam ten_rise = {ten_rise}
.csparam off_a = {off_a}
.csparam off_b = {off_b}
.csparam on_a = {on_a}
.csparam on_b = {on_b}
.csparam sel_rise = {sel_rise}
.csparam rep_a = {rep_a}
.csparam rep_b = {rep_b}
.csparam ten_fall = {ten_fall}
.csparam exit_a = {exit_a}
.csparam exit_b = {exit_b}
.csparam gain3_a = {gain3_a}
.csparam gain3_b = {gain3_b}
.csparam t_stop = {t_stop}

.control
set wr_singlescale
set wr_vecnames
* Currents from sources and from the top's own nets only: lna_core is simulated
* extracted, where its devices are renumbered. The core current is read across the
* series loss resistor of Ls.
save v(rf_in) v(rf_out) v(test) i(vidd) i(vtpin) v(xdut.xls.mid)
save v(xdut.sw_det) v(xdut.sw_rep) v(xdut.det_en)
* trtol=2 holds the step to about 44 points a period of the tone by truncation error
* alone, so the tone-off parts run with long steps
option trtol=2
let t_end = t_stop * 1n
tran 1n $&t_end 0 1n
let i_vdd = i(vidd)
let i_ls = v(xdut.xls.mid) / @r.xdut.xls.r1[resistance]
let i_test = i(vtpin)
let sw_det = v(xdut.sw_det)
let sw_rep = v(xdut.sw_rep)
let det_en = v(xdut.det_en)
wrdata whole.txt v(rf_in) v(rf_out) v(test) i_vdd i_ls i_test sw_det sw_rep det_en
echo "clock $&tc $&q0" > whole_windows.txt
echo "base $&base_a $&base_b" >> whole_windows.txt
echo "normal_tone $&gain1_a $&gain1_b" >> whole_windows.txt
echo "test_en_rise $&ten_rise" >> whole_windows.txt
echo "det_off $&off_a $&off_b" >> whole_windows.txt
echo "det_on $&on_a $&on_b" >> whole_windows.txt
echo "sel_rise $&sel_rise" >> whole_windows.txt
echo "rep $&rep_a $&rep_b" >> whole_windows.txt
echo "test_en_fall $&ten_fall" >> whole_windows.txt
echo "exit $&exit_a $&exit_b" >> whole_windows.txt
echo "exit_tone $&gain3_a $&gain3_b" >> whole_windows.txt
.endc
.end
