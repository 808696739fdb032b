LNA power-down: off current with the clock stopped and running, and the wake-up on EN
.include ../design/lna.sp

* TIMELINE
* Times in ns. The supply is up throughout and EN is low until en_rise, 5.5 us: the run
* starts from the off state's operating point, so the reference starts from zero current.
* The clock stands low but for 12 periods from clk_on, as a microcontroller clocks a
* sleeping block; the clock-running figure averages 8 whole periods of them between quiet
* points (7.75 ns before a rising edge), so the logic's switching charge cancels. The
* clock-stopped figure averages the last 2 us before EN rises.
.param tc = 31.25
.param clk_on = 500
.param clk_a = {clk_on + 24 + 3*tc}
.param clk_b = {clk_a + 8*tc}
.param off_a = 3500
.param off_b = 5500
.param en_rise = 5500
* The core current's final value: the last 0.5 us before the final burst, 4.5 us after EN
.param fin_a = {en_rise + 4500}
.param fin_b = {en_rise + 5000}
* Tone bursts, -30 dBm available: each is on 4 ns before its gain window (25 periods of
* 2.44 GHz, 10.25 ns). The first window starts where the core current has come within
* 2 % of its final value (wake_a, set by the first pass below); the last follows the
* final window.
.param tg = {25/2.44}
.param wake_a = {en_rise + 1000}
.param last_a = {fin_b + 4}
.param t_stop = {last_a + tg + 1}
.param amp = 0

* SUPPLY
VDD vdd_src 0 {vdd}
VIDD vdd_src vdd 0

* CONTROL
* RST_N high: EN alone holds the logic in reset while off
VRST rst_drv 0 {vdd}
RRST rst_drv rst_n 1k
VCLK clk_drv 0 pulse(0 {vdd} {clk_on*1n} 1n 1n 14.625n 31.25n 12)
RCLK clk_drv clk 1k
VTEN ten_drv 0 0
RTEN ten_drv test_en 1k
VSEL sel_drv 0 0
RSEL sel_drv sel 1k
VEN en_drv 0 pwl(0 0 {en_rise*1n} 0 {(en_rise + 1)*1n} {vdd})
REN en_drv en 1k
* GAIN high: the specification's rows are in high gain
VGAIN gain_drv 0 {vdd}
RGAIN gain_drv gain 1k
* Each control pin's wire load on the chip, as in the whole run: with the 1 kOhm drivers
* alone the trapezoidal rule can ring on a pin's few fF and stop the run on a too small
* step (doc/design_notes.rst, Trapezoidal integration of the tone benches)
CPRST rst_n 0 0.5p
CPCLK clk 0 0.5p
CPTEN test_en 0 0.5p
CPSEL sel 0 0.5p
CPEN en 0 0.5p
CPGAIN gain 0 0.5p

* TONE
* Off but in its bursts; amp is 0 in the first pass and 1 in the second
VENV env 0 pwl(0 0 {(wake_a - 4)*1n} 0 {(wake_a - 3)*1n} {amp} {(wake_a + tg)*1n} {amp}
+ {(wake_a + tg + 1)*1n} 0 {(last_a - 4)*1n} 0 {(last_a - 3)*1n} {amp} {t_stop*1n} {amp})
BTONE emf 0 v = 0.02 * v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
RS emf rf_in 50
CL rf_out 0 150f

* TESTER
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.csparam tc = {tc}
.csparam clk_a = {clk_a}
.csparam clk_b = {clk_b}
.csparam off_a = {off_a}
.csparam off_b = {off_b}
.csparam en_rise = {en_rise}
.csparam fin_a = {fin_a}
.csparam fin_b = {fin_b}
.csparam tg = {tg}
.csparam last_a = {last_a}
.csparam t_stop = {t_stop}

.control
set wr_singlescale
set wr_vecnames
* The core current is read across the series loss resistor of Ls, from the top's own
* nets, as the power and whole runs read it
save i(vidd) v(xdut.xls.mid) v(rf_in) v(rf_out)
* Trapezoidal integration at trtol=7 holds the step to about 19 points a period of the
* tone by truncation error alone, without gear's damping of the tone
* (tests/test_tone_integration.py); with the tone off and the clock stopped the steps
* grow to 20 ns
option method=trap trtol=7
let t_end = t_stop * 1n

* FIRST PASS: no tone. The supply current and the core current's wake-up
tran 1n $&t_end 0 20n
let i_vdd = i(vidd)
let i_ls = v(xdut.xls.mid) / @r.xdut.xls.r1[resistance]
wrdata pd_wake.txt i_vdd i_ls
let t_fa = fin_a * 1n
let t_fb = fin_b * 1n
meas tran m_final avg i_ls from=$&t_fa to=$&t_fb
* The first burst goes where the core current last enters its 2 % band. A bias that
* never started (under 1 mA at the end, the post line's floor) has no band: its burst
* stays 1 us after EN and the post line reports the span to the end
let wake_at = en_rise + 1000
if m_final > 1e-3
  let err = abs(i_ls / m_final - 1)
  meas tran m_settle when err=0.02 cross=last
  let wake_at = ceil(m_settle * 1e9)
end
echo "clock $&tc" > powerdown_windows.txt
echo "clock_on $&clk_a $&clk_b" >> powerdown_windows.txt
echo "clock_off $&off_a $&off_b" >> powerdown_windows.txt
echo "en_rise $&en_rise" >> powerdown_windows.txt
echo "final $&fin_a $&fin_b" >> powerdown_windows.txt
echo "burst_length $&tg" >> powerdown_windows.txt
echo "wake_burst $&wake_at" >> powerdown_windows.txt
echo "last_burst $&last_a" >> powerdown_windows.txt
set wake_ns = "$&wake_at"

* SECOND PASS: bursts, the first where the core current has settled. The clock stays
* stopped here (clk_on past the end): the logic is held in reset while the bursts are off,
* and the first pass has the clock-running figure
alterparam wake_a = $wake_ns
alterparam amp = 1
alterparam clk_on = 100000
reset
tran 1n $&t_end 0 20n
wrdata pd_burst.txt v(rf_in) v(rf_out)
.endc
.end
