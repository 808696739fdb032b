LNA gain step: GAIN falling and rising, the gain of -30 dBm bursts after each edge
.include ../design/lna.sp

* TIMELINE
* Times in ns. The run starts in high gain from its operating point, so the gain before
* the first edge needs no settling: a reference burst opens the run. GAIN falls at
* gain_fall and rises at gain_rise, each driven with a 1 ns ramp; after each edge come
* bursts at the edge + 0.1 us and + 0.2 us, where the row's 0.2 us limit is judged, and a
* final burst at + 1 us, the new gain's settled value. Each burst reaches full amplitude
* 2 ns before its window of 25 periods of 2.44 GHz (10.25 ns) and is off 1 ns after it; in
* a run at tt with 4 ns, windows from 1 to 3 ns after full amplitude read the same gain
* within 0.001 dB. Between bursts the tone is off and nothing moves, so the steps grow to
* 20 ns.
.param tg = {25/2.44}
.param lead = 2
.param ref_a = 6
.param gain_fall = 20
.param fall_1 = {gain_fall + 100}
.param fall_2 = {gain_fall + 200}
.param fall_3 = {gain_fall + 1000}
.param gain_rise = {gain_fall + 1100}
.param rise_1 = {gain_rise + 100}
.param rise_2 = {gain_rise + 200}
.param rise_3 = {gain_rise + 1000}
.param t_stop = {rise_3 + tg + 1}

* SUPPLY AND CONTROL
* Normal mode: RST_N low and the clock stopped, as in the compression bench; GAIN moves
* no logic, so the logic is left at rest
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
VGAIN gain_drv 0 pwl(0 {vdd} {gain_fall*1n} {vdd} {(gain_fall + 1)*1n} 0
+ {gain_rise*1n} 0 {(gain_rise + 1)*1n} {vdd})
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
* -30 dBm available (EMF amplitude 20 mV), on only in its seven bursts; 1 ns envelope steps
.func on(a) {(a - lead)*1n}
.func off(a) {(a + tg + 1)*1n}
VENV env 0 pwl(0 0 {on(ref_a) - 1n} 0 {on(ref_a)} 1 {off(ref_a) - 1n} 1 {off(ref_a)} 0
+ {on(fall_1) - 1n} 0 {on(fall_1)} 1 {off(fall_1) - 1n} 1 {off(fall_1)} 0
+ {on(fall_2) - 1n} 0 {on(fall_2)} 1 {off(fall_2) - 1n} 1 {off(fall_2)} 0
+ {on(fall_3) - 1n} 0 {on(fall_3)} 1 {off(fall_3) - 1n} 1 {off(fall_3)} 0
+ {on(rise_1) - 1n} 0 {on(rise_1)} 1 {off(rise_1) - 1n} 1 {off(rise_1)} 0
+ {on(rise_2) - 1n} 0 {on(rise_2)} 1 {off(rise_2) - 1n} 1 {off(rise_2)} 0
+ {on(rise_3) - 1n} 0 {on(rise_3)} 1 {t_stop*1n} 1)
BTONE emf 0 v = 0.02 * v(env) * sin(2 * 3.14159265358979 * 2.44e9 * time)
RS emf rf_in 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.csparam tg = {tg}
.csparam ref_a = {ref_a}
.csparam gain_fall = {gain_fall}
.csparam fall_1 = {fall_1}
.csparam fall_2 = {fall_2}
.csparam fall_3 = {fall_3}
.csparam gain_rise = {gain_rise}
.csparam rise_1 = {rise_1}
.csparam rise_2 = {rise_2}
.csparam rise_3 = {rise_3}
.csparam t_stop = {t_stop}

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(rf_out)
* Trapezoidal integration at trtol=7 holds the step to about 19 points a period of the
* tone by truncation error alone, as in the power-down bench, without gear's damping of
* the tone (tests/test_tone_integration.py); with the tone off the steps grow to 20 ns
option method=trap trtol=7
let t_end = t_stop * 1n
tran 1n $&t_end 0 20n
wrdata gs.txt v(rf_in) v(rf_out)
echo "burst_length $&tg" > gainstep_windows.txt
echo "reference $&ref_a" >> gainstep_windows.txt
echo "gain_fall $&gain_fall" >> gainstep_windows.txt
echo "fall_bursts $&fall_1 $&fall_2 $&fall_3" >> gainstep_windows.txt
echo "gain_rise $&gain_rise" >> gainstep_windows.txt
echo "rise_bursts $&rise_1 $&rise_2 $&rise_3" >> gainstep_windows.txt
.endc
.end
