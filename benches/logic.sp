LNA control logic in Icarus through d_cosim, around the behavioural model
* Runs in its own folder, which holds lna_ctrl_cosim.vvp (rtl/lna_ctrl.sv with
* benches/logic_cosim.sv), lna.osdi (model/lna.va) and logic_params.sp (vdd)
.include logic_params.sp

* TIMELINE
* Times in ns. Rising clock edges at e(n). TEST_EN, SEL, RST_N and EN change at phases of
* the clock that keep 3.8 ns or more from either edge, so no flop sees a race, and the
* checker counts clock edges from each pin's own crossing.
.param tc = 31.25
.param tr = 2
.func e(n) {0.5 + n*tc}

* Reset with the test inputs moving, then normal mode
.param ten_a = {e(1) + 9.7}
.param sel_a = {e(2) + 17.3}
.param both_b = {e(5) + 12.1}
.param rst_release1 = {e(7) + 17.3}
* Detector, replica and detector again by SEL, then exit
.param det_on = {e(12) + 9.7}
.param sel_rep = {e(28) + 23.9}
.param sel_det = {e(38) + 12.1}
.param det_off = {e(48) + 27.4}
* SEL moves in normal mode, then replica from normal and exit
.param idle_sel = {e(55) + 5.2}
.param rep_on = {e(58) + 17.3}
.param rep_off = {e(74) + 9.7}
* SEL falls during the warm-up
.param warm_ten = {e(84) + 23.9}
.param warm_sel = {e(90) + 12.1}
* SEL pulses in detector mode: one across a clock edge, one between edges
.param pulse_a = {e(100) + 20}
.param pulse_b = {e(101) + 8}
.param glitch_a = {e(113) + 6}
.param glitch_b = {e(113) + 22}
* Replica by SEL, then a low SEL pulse across an edge
.param to_rep = {e(120) + 9.7}
.param low_a = {e(130) + 25}
.param low_b = {e(131) + 10}
* Reset asserted in replica mode, released with TEST_EN still high
.param rst_rep = {e(143) + 12.1}
.param rst_release2 = {e(148) + 17.3}
* Detector by SEL, reset asserted in detector mode, TEST_EN falls during the reset
.param to_det = {e(162) + 5.2}
.param rst_det = {e(172) + 23.9}
.param ten_in_reset = {e(174) + 9.7}
.param rst_release3 = {e(177) + 12.1}
* TEST_EN pulses in normal mode: one across a clock edge, one between edges
.param tpulse_a = {e(182) + 20}
.param tpulse_b = {e(183) + 8}
.param tglitch_a = {e(191) + 6}
.param tglitch_b = {e(191) + 22}
* TEST_EN falls during the warm-up
.param warm2_on = {e(198) + 12.1}
.param warm2_off = {e(204) + 17.3}
* Power-down (EN low) in normal mode, TEST_EN and SEL moving while off
.param en_off1 = {e(214) + 9.7}
.param off_ten_a = {e(215) + 17.3}
.param off_sel = {e(216) + 12.1}
.param off_ten_b = {e(217) + 23.9}
.param en_on1 = {e(219) + 5.2}
* Replica from normal, then power-down in replica mode, EN rising with TEST_EN still high
.param rep_on2 = {e(223) + 17.3}
.param en_off2 = {e(240) + 12.1}
.param en_on2 = {e(244) + 17.3}
* Detector by SEL, then EN low pulses: one across a clock edge, one between edges
.param det2 = {e(264) + 5.2}
.param epulse_a = {e(272) + 20}
.param epulse_b = {e(273) + 8}
.param eglitch_a = {e(288) + 6}
.param eglitch_b = {e(288) + 22}
* Power-down in detector mode, TEST_EN falls while off
.param en_off3 = {e(302) + 23.9}
.param off_ten_c = {e(304) + 9.7}
.param en_on3 = {e(306) + 12.1}
* Power-down during the warm-up, EN rising with TEST_EN still high
.param warm3_on = {e(310) + 12.1}
.param en_off4 = {e(316) + 17.3}
.param en_on4 = {e(319) + 9.7}
.param t_stop = {e(334)}

* SUPPLY
VDD vdd 0 {vdd}

* CONTROL PINS
* Each pin is driven through 1 kOhm with 2 ns edges into a flop's input capacitance
VCLK clk_drv 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
RCLK clk_drv clk 1k
CCLK clk 0 5f
VRST rst_drv 0 pwl(0 0 {rst_release1*1n} 0 {(rst_release1 + tr)*1n} {vdd}
+ {rst_rep*1n} {vdd} {(rst_rep + tr)*1n} 0 {rst_release2*1n} 0 {(rst_release2 + tr)*1n} {vdd}
+ {rst_det*1n} {vdd} {(rst_det + tr)*1n} 0 {rst_release3*1n} 0 {(rst_release3 + tr)*1n} {vdd})
RRST rst_drv rst_n 1k
CRST rst_n 0 5f
VTEN ten_drv 0 pwl(0 0 {ten_a*1n} 0 {(ten_a + tr)*1n} {vdd} {both_b*1n} {vdd} {(both_b + tr)*1n} 0
+ {det_on*1n} 0 {(det_on + tr)*1n} {vdd} {det_off*1n} {vdd} {(det_off + tr)*1n} 0
+ {rep_on*1n} 0 {(rep_on + tr)*1n} {vdd} {rep_off*1n} {vdd} {(rep_off + tr)*1n} 0
+ {warm_ten*1n} 0 {(warm_ten + tr)*1n} {vdd} {ten_in_reset*1n} {vdd} {(ten_in_reset + tr)*1n} 0
+ {tpulse_a*1n} 0 {(tpulse_a + tr)*1n} {vdd} {tpulse_b*1n} {vdd} {(tpulse_b + tr)*1n} 0
+ {tglitch_a*1n} 0 {(tglitch_a + tr)*1n} {vdd} {tglitch_b*1n} {vdd} {(tglitch_b + tr)*1n} 0
+ {warm2_on*1n} 0 {(warm2_on + tr)*1n} {vdd} {warm2_off*1n} {vdd} {(warm2_off + tr)*1n} 0
+ {off_ten_a*1n} 0 {(off_ten_a + tr)*1n} {vdd} {off_ten_b*1n} {vdd} {(off_ten_b + tr)*1n} 0
+ {rep_on2*1n} 0 {(rep_on2 + tr)*1n} {vdd} {off_ten_c*1n} {vdd} {(off_ten_c + tr)*1n} 0
+ {warm3_on*1n} 0 {(warm3_on + tr)*1n} {vdd})
RTEN ten_drv test_en 1k
CTEN test_en 0 5f
VSEL sel_drv 0 pwl(0 0 {sel_a*1n} 0 {(sel_a + tr)*1n} {vdd} {both_b*1n} {vdd} {(both_b + tr)*1n} 0
+ {sel_rep*1n} 0 {(sel_rep + tr)*1n} {vdd} {sel_det*1n} {vdd} {(sel_det + tr)*1n} 0
+ {idle_sel*1n} 0 {(idle_sel + tr)*1n} {vdd} {warm_sel*1n} {vdd} {(warm_sel + tr)*1n} 0
+ {pulse_a*1n} 0 {(pulse_a + tr)*1n} {vdd} {pulse_b*1n} {vdd} {(pulse_b + tr)*1n} 0
+ {glitch_a*1n} 0 {(glitch_a + tr)*1n} {vdd} {glitch_b*1n} {vdd} {(glitch_b + tr)*1n} 0
+ {to_rep*1n} 0 {(to_rep + tr)*1n} {vdd} {low_a*1n} {vdd} {(low_a + tr)*1n} 0
+ {low_b*1n} 0 {(low_b + tr)*1n} {vdd} {to_det*1n} {vdd} {(to_det + tr)*1n} 0
+ {off_sel*1n} 0 {(off_sel + tr)*1n} {vdd} {det2*1n} {vdd} {(det2 + tr)*1n} 0)
RSEL sel_drv sel 1k
CSEL sel 0 5f
* EN drives the logic's reset and the model's bias together
VEN en_drv 0 pwl(0 {vdd} {en_off1*1n} {vdd} {(en_off1 + tr)*1n} 0 {en_on1*1n} 0 {(en_on1 + tr)*1n} {vdd}
+ {en_off2*1n} {vdd} {(en_off2 + tr)*1n} 0 {en_on2*1n} 0 {(en_on2 + tr)*1n} {vdd}
+ {epulse_a*1n} {vdd} {(epulse_a + tr)*1n} 0 {epulse_b*1n} 0 {(epulse_b + tr)*1n} {vdd}
+ {eglitch_a*1n} {vdd} {(eglitch_a + tr)*1n} 0 {eglitch_b*1n} 0 {(eglitch_b + tr)*1n} {vdd}
+ {en_off3*1n} {vdd} {(en_off3 + tr)*1n} 0 {en_on3*1n} 0 {(en_on3 + tr)*1n} {vdd}
+ {en_off4*1n} {vdd} {(en_off4 + tr)*1n} 0 {en_on4*1n} 0 {(en_on4 + tr)*1n} {vdd})
REN en_drv en 1k
CEN en 0 5f

* LOGIC
* Thresholds at VDD/2 with no unknown band: an X on CLK would count as a rising edge
AIN [clk rst_n en test_en sel] [d_clk d_rst_n d_en d_test_en d_sel] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
* The output delay stands for a kit flop's clock to output
ACTRL [d_clk d_rst_n d_en d_test_en d_sel] [d_det_en d_rep_en d_sw_det d_sw_rep] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["lna_ctrl_cosim.vvp"] delay=0.3n
AOUT [d_det_en d_rep_en d_sw_det d_sw_rep] [det_en rep_en sw_det sw_rep] pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* AMPLIFIER MODEL
* GAIN tied high: the logic does not drive it, and the checks are made in high gain
VRFS rf_src 0 0
RRFS rf_src rf_in 50
CL rf_out 0 150f
NLNA vdd 0 rf_in rf_out test det_en rep_en sw_det sw_rep en vdd lna_va
.model lna_va lna_model

* TESTER
* Forces 0.30 V on TEST through the whole run and reads the pin's current: below 0.1 uA
* the pin is open, from 30 to 80 uA out of the pin it carries the replica's current,
* and above 0.5 uA either way otherwise it shows VDET
VFORCE force 0 0.3
RFORCE force tst 100
CTEST tst 0 2p
VTPIN test tst 0

.csparam tc = {tc}
.csparam t_stop = {t_stop}
.csparam ten_a = {ten_a}
.csparam sel_a = {sel_a}
.csparam both_b = {both_b}
.csparam rst_release1 = {rst_release1}
.csparam det_on = {det_on}
.csparam sel_rep = {sel_rep}
.csparam sel_det = {sel_det}
.csparam det_off = {det_off}
.csparam idle_sel = {idle_sel}
.csparam rep_on = {rep_on}
.csparam rep_off = {rep_off}
.csparam warm_ten = {warm_ten}
.csparam warm_sel = {warm_sel}
.csparam pulse_a = {pulse_a}
.csparam pulse_b = {pulse_b}
.csparam glitch_a = {glitch_a}
.csparam glitch_b = {glitch_b}
.csparam to_rep = {to_rep}
.csparam low_a = {low_a}
.csparam low_b = {low_b}
.csparam rst_rep = {rst_rep}
.csparam rst_release2 = {rst_release2}
.csparam to_det = {to_det}
.csparam rst_det = {rst_det}
.csparam ten_in_reset = {ten_in_reset}
.csparam rst_release3 = {rst_release3}
.csparam tpulse_a = {tpulse_a}
.csparam tpulse_b = {tpulse_b}
.csparam tglitch_a = {tglitch_a}
.csparam tglitch_b = {tglitch_b}
.csparam warm2_on = {warm2_on}
.csparam warm2_off = {warm2_off}
.csparam en_off1 = {en_off1}
.csparam off_ten_a = {off_ten_a}
.csparam off_sel = {off_sel}
.csparam off_ten_b = {off_ten_b}
.csparam en_on1 = {en_on1}
.csparam rep_on2 = {rep_on2}
.csparam en_off2 = {en_off2}
.csparam en_on2 = {en_on2}
.csparam det2 = {det2}
.csparam epulse_a = {epulse_a}
.csparam epulse_b = {epulse_b}
.csparam eglitch_a = {eglitch_a}
.csparam eglitch_b = {eglitch_b}
.csparam en_off3 = {en_off3}
.csparam off_ten_c = {off_ten_c}
.csparam en_on3 = {en_on3}
.csparam warm3_on = {warm3_on}
.csparam en_off4 = {en_off4}
.csparam en_on4 = {en_on4}

.control
pre_osdi lna.osdi
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(en) v(test_en) v(sel) v(det_en) v(rep_en) v(sw_det) v(sw_rep) i(vtpin)
let t_end = t_stop * 1n
tran 0.1n $&t_end 0 0.2n
let i_test = i(vtpin)
wrdata logic.txt v(clk) v(rst_n) v(en) v(test_en) v(sel) v(det_en) v(rep_en) v(sw_det) v(sw_rep) i_test
echo "clock_period $&tc" > logic_events.txt
echo "end $&t_stop" >> logic_events.txt
echo "reset_inputs $&ten_a $&sel_a $&both_b $&rst_release1" >> logic_events.txt
echo "detector_on $&det_on" >> logic_events.txt
echo "select_replica $&sel_rep" >> logic_events.txt
echo "select_detector $&sel_det" >> logic_events.txt
echo "detector_off $&det_off" >> logic_events.txt
echo "select_in_normal $&idle_sel" >> logic_events.txt
echo "replica_on $&rep_on" >> logic_events.txt
echo "replica_off $&rep_off" >> logic_events.txt
echo "select_in_warm_up $&warm_ten $&warm_sel" >> logic_events.txt
echo "select_pulse $&pulse_a $&pulse_b" >> logic_events.txt
echo "select_glitch $&glitch_a $&glitch_b" >> logic_events.txt
echo "select_replica $&to_rep" >> logic_events.txt
echo "select_low_pulse $&low_a $&low_b" >> logic_events.txt
echo "reset_in_replica $&rst_rep $&rst_release2" >> logic_events.txt
echo "select_detector $&to_det" >> logic_events.txt
echo "reset_in_detector $&rst_det $&ten_in_reset $&rst_release3" >> logic_events.txt
echo "test_pulse $&tpulse_a $&tpulse_b" >> logic_events.txt
echo "test_glitch $&tglitch_a $&tglitch_b" >> logic_events.txt
echo "off_in_warm_up $&warm2_on $&warm2_off" >> logic_events.txt
echo "power_down_in_normal $&en_off1 $&off_ten_a $&off_sel $&off_ten_b $&en_on1" >> logic_events.txt
echo "replica_on $&rep_on2" >> logic_events.txt
echo "power_down_in_replica $&en_off2 $&en_on2" >> logic_events.txt
echo "select_detector $&det2" >> logic_events.txt
echo "power_down_pulse $&epulse_a $&epulse_b" >> logic_events.txt
echo "power_down_glitch $&eglitch_a $&eglitch_b" >> logic_events.txt
echo "power_down_in_detector $&en_off3 $&off_ten_c $&en_on3" >> logic_events.txt
echo "power_down_in_warm_up $&warm3_on $&en_off4 $&en_on4" >> logic_events.txt
.endc
.end
