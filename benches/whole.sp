LNA whole circuit with its logic: normal mode, power-down, detector and bias replica modes, the exit, the gain step, EN falling in test mode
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
* tone starts, TEST settles with the detector's filter: 40 ns brings dV to about 93 % of
* its final value (testmode bench at tt), enough for the whole run's checks (dV over 20 mV,
* the inferred gain within 3 dB); the testmode bench's rows wait 50 ns
.param tset_off = 150
.param tset_on = 40
* Gain windows: 25 periods of 2.44 GHz (10.25 ns), as the gain-step bursts
.param tg = {25/2.44}

* Normal mode: reset released at 20 ns, supply and V(TEST) reference, then the tone
.param base_a = {q(1)}
.param base_b = {q(3)}
.param tone1 = {base_b + 2}
.param gain1_a = {tone1 + 5}
.param gain1_b = {gain1_a + tg}
* Power-down in normal mode. EN falls and the clock stops after its next rising edge, as
* a microcontroller stops it in sleep: held in reset, each kit flip-flop still draws about
* 0.6 uA on its clock pin at 32 MHz (review F2). The supply current falls under 1 uA within
* about 0.1 us of EN at tt; the off window starts 0.5 us after EN and averages 0.5 us with
* the clock stopped and the tone off, at 2 ns steps. The clock restarts two edges before EN
* rises, on the same edge grid; the burst for the gain is on at EN + 1 us, half the
* wake-up row's limit (the powerdown bench's wake figure was at most 0.58 us at the locked
* corners in the sign-off run of 013c1b3).
.param t_settle_off = 500
.param t_off = 500
.param t_wake = 1000
.param n_pd = {next_edge(gain1_b + 1)}
.param pd_fall = {e(n_pd) - 4.75}
.param pd_stop = {(n_pd + 1)*tc}
.param pd_a = {pd_fall + t_settle_off}
.param pd_b = {pd_a + t_off}
.param n_ck = {next_edge(pd_b)}
.param pd_start = {n_ck*tc}
.param pd_rise = {e(n_ck + 2) - 4.75}
.param wake_a = {pd_rise + t_wake}
.param wake_b = {wake_a + tg}
.param tone_w = {wake_a - 5}
* Detector mode
.param n_ten = {next_edge(wake_b + 1)}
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
* Gain step in normal mode: GAIN falls on the input grid after the exit's gain window and
* stays low to the end of the run. Two bursts of 25 periods of 2.44 GHz (10.25 ns), at the
* edge + 0.1 us and + 0.2 us, the gain_settle row's limit; each reaches full amplitude
* 2 ns before its window, as in the gainstep bench
.param tb = {25/2.44}
.param n_gl = {next_edge(gain3_b + 1)}
.param gl_fall = {e(n_gl) - 4.75}
.param lo1_a = {gl_fall + 100}
.param lo2_a = {gl_fall + 200}
* EN falling in test mode, in low gain: TEST_EN rises again, SEL still high, so the logic
* re-enters replica mode and closes SW_REP 10 edges after the sample; EN falls two edges
* later with the tester's force still on, and the clock stops after its next edge. The
* switches are judged from 5 ns after EN to the end, the off window as in normal mode.
.param n_ten2 = {next_edge(lo2_a + tb + 1)}
.param ten_rise2 = {e(n_ten2) - 4.75}
.param arm_a = {q(n_ten2 + 10)}
.param tm_fall = {e(n_ten2 + 12) - 4.75}
.param tm_stop = {(n_ten2 + 13)*tc}
.param sw_a = {tm_fall + 5}
.param tm_a = {tm_fall + t_settle_off}
.param tm_b = {tm_a + t_off}
.param t_stop = {tm_b + 3}

* SUPPLY
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0

* CONTROL
VRST rst_drv 0 pwl(0 0 20n 0 21n {vdd})
RRST rst_drv rst_n 1k
* The clock as two runs of whole periods in series: edges 0 to n_pd, and from n_ck to the
* edge just after EN falls in test mode; it stands low between and after them
VCLK1 clk_drv clk_run2 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n {n_pd + 1})
VCLK2 clk_run2 0 pulse(0 {vdd} {pd_start*1n} 1n 1n 14.625n 31.25n {n_ten2 + 13 - n_ck})
RCLK clk_drv clk 1k
VTEN ten_drv 0 pwl(0 0 {ten_rise*1n} 0 {(ten_rise + 1)*1n} {vdd} {ten_fall*1n} {vdd}
+ {(ten_fall + 1)*1n} 0 {ten_rise2*1n} 0 {(ten_rise2 + 1)*1n} {vdd})
RTEN ten_drv test_en 1k
VSEL sel_drv 0 pwl(0 0 {sel_rise*1n} 0 {(sel_rise + 1)*1n} {vdd})
RSEL sel_drv sel 1k
VEN en_drv 0 pwl(0 {vdd} {pd_fall*1n} {vdd} {(pd_fall + 1)*1n} 0 {pd_rise*1n} 0
+ {(pd_rise + 1)*1n} {vdd} {tm_fall*1n} {vdd} {(tm_fall + 1)*1n} 0)
REN en_drv en 1k
* GAIN high for the specification's rows until the gain step, then low to the end
VGAIN gain_drv 0 pwl(0 {vdd} {gl_fall*1n} {vdd} {(gl_fall + 1)*1n} 0)
RGAIN gain_drv gain 1k
* Each control pin's wire load on the chip, from the microcontroller's drivers: with the
* 1 kOhm drivers alone the trapezoidal rule rang on RST_N's few fF and the run stopped on
* a too small step at tt (doc/design_notes.rst, Trapezoidal integration of the tone benches)
CPRST rst_n 0 0.5p
CPCLK clk 0 0.5p
CPTEN test_en 0 0.5p
CPSEL sel 0 0.5p
CPEN en 0 0.5p
CPGAIN gain 0 0.5p

* TONE
* -30 dBm available (EMF amplitude 20 mV), on only around its windows; 1 ns envelope steps.
* Off while the macro is off
VENV env 0 pwl(0 0 {tone1*1n} 0 {(tone1 + 1)*1n} 1 {gain1_b*1n} 1 {(gain1_b + 1)*1n} 0
+ {tone_w*1n} 0 {(tone_w + 1)*1n} 1 {wake_b*1n} 1 {(wake_b + 1)*1n} 0
+ {tone2*1n} 0 {(tone2 + 1)*1n} 1 {on_b*1n} 1 {(on_b + 1)*1n} 0
+ {tone3*1n} 0 {(tone3 + 1)*1n} 1 {gain3_b*1n} 1 {(gain3_b + 1)*1n} 0
+ {(lo1_a - 3)*1n} 0 {(lo1_a - 2)*1n} 1 {(lo1_a + tb)*1n} 1 {(lo1_a + tb + 1)*1n} 0
+ {(lo2_a - 3)*1n} 0 {(lo2_a - 2)*1n} 1 {(lo2_a + tb)*1n} 1 {(lo2_a + tb + 1)*1n} 0)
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

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.csparam tc = {tc}
.csparam q0 = {q0}
.csparam base_a = {base_a}
.csparam base_b = {base_b}
.csparam gain1_a = {gain1_a}
.csparam gain1_b = {gain1_b}
.csparam pd_fall = {pd_fall}
.csparam pd_stop = {pd_stop}
.csparam pd_a = {pd_a}
.csparam pd_b = {pd_b}
.csparam pd_start = {pd_start}
.csparam pd_rise = {pd_rise}
.csparam wake_a = {wake_a}
.csparam wake_b = {wake_b}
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
.csparam tg = {tg}
.csparam tb = {tb}
.csparam gl_fall = {gl_fall}
.csparam lo1_a = {lo1_a}
.csparam lo2_a = {lo2_a}
.csparam ten_rise2 = {ten_rise2}
.csparam arm_a = {arm_a}
.csparam tm_fall = {tm_fall}
.csparam tm_stop = {tm_stop}
.csparam sw_a = {sw_a}
.csparam tm_a = {tm_a}
.csparam tm_b = {tm_b}
.csparam t_stop = {t_stop}

.control
set wr_singlescale
set wr_vecnames
* Currents from sources and from the top's own nets only: lna_core is simulated
* extracted, where its devices are renumbered. The core current is read across the
* series loss resistor of Ls.
save v(rf_in) v(rf_out) v(test) i(vidd) i(vtpin) v(xdut.xls.mid)
save v(xdut.sw_det) v(xdut.sw_rep) v(xdut.det_en)
* Trapezoidal integration at trtol=7 holds the step to about 19 points a period of the
* tone by truncation error alone, without gear's damping of the tone
* (tests/test_tone_integration.py), so the tone-off parts run with steps up to the 2 ns
* limit. Under gear a 20 ns or 5 ns limit, tried for the off windows' sake, stopped the
* run on a too small step at a falling clock edge at ff_cold (doc/design_notes.rst, Whole
* run with longer steps); the 2 ns limit under the trapezoidal rule ran at ss_hot,
* ss_cold and ff_cold with the figures of the 1 ns limit, in 10 % fewer points
option method=trap trtol=7
let t_end = t_stop * 1n
tran 1n $&t_end 0 2n
let i_vdd = i(vidd)
let i_ls = v(xdut.xls.mid) / @r.xdut.xls.r1[resistance]
let i_test = i(vtpin)
let sw_det = v(xdut.sw_det)
let sw_rep = v(xdut.sw_rep)
let det_en = v(xdut.det_en)
wrdata whole.txt v(rf_in) v(rf_out) v(test) i_vdd i_ls i_test sw_det sw_rep det_en
echo "clock $&tc $&q0" > whole_windows.txt
echo "base $&base_a $&base_b" >> whole_windows.txt
echo "gain_window_length $&tg" >> whole_windows.txt
echo "normal_tone $&gain1_a $&gain1_b" >> whole_windows.txt
echo "pd_en_fall $&pd_fall" >> whole_windows.txt
echo "pd_clock_stopped $&pd_stop $&pd_start" >> whole_windows.txt
echo "pd_off $&pd_a $&pd_b" >> whole_windows.txt
echo "pd_en_rise $&pd_rise" >> whole_windows.txt
echo "wake_tone $&wake_a $&wake_b" >> whole_windows.txt
echo "test_en_rise $&ten_rise" >> whole_windows.txt
echo "det_off $&off_a $&off_b" >> whole_windows.txt
echo "det_on $&on_a $&on_b" >> whole_windows.txt
echo "sel_rise $&sel_rise" >> whole_windows.txt
echo "rep $&rep_a $&rep_b" >> whole_windows.txt
echo "test_en_fall $&ten_fall" >> whole_windows.txt
echo "exit $&exit_a $&exit_b" >> whole_windows.txt
echo "exit_tone $&gain3_a $&gain3_b" >> whole_windows.txt
echo "gain_fall $&gl_fall" >> whole_windows.txt
echo "low_bursts $&lo1_a $&lo2_a" >> whole_windows.txt
echo "low_burst_length $&tb" >> whole_windows.txt
echo "tm_test_en_rise $&ten_rise2" >> whole_windows.txt
echo "tm_armed $&arm_a $&tm_fall" >> whole_windows.txt
echo "tm_en_fall $&tm_fall" >> whole_windows.txt
echo "tm_clock_stop $&tm_stop" >> whole_windows.txt
echo "tm_switches $&sw_a $&t_stop" >> whole_windows.txt
echo "tm_off $&tm_a $&tm_b" >> whole_windows.txt
.endc
.end
