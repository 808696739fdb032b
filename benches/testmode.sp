LNA test mode: gain inferred from the detector at a -30 dBm tone
.include ../design/lna.sp

* SUPPLY
VDD vdd 0 {vdd}

* CONTROL
* Reset until 20 ns, TEST_EN up at 40 ns with SEL low; SW_DET closes at about 0.39 us
VRST rst_drv 0 pwl(0 0 20n 0 21n {vdd})
RRST rst_drv rst_n 1k
VCLK clk_drv 0 pulse(0 {vdd} 0 1n 1n 14.625n 31.25n)
RCLK clk_drv clk 1k
VTEN ten_drv 0 pwl(0 0 40n 0 41n {vdd})
RTEN ten_drv test_en 1k
VSEL sel_drv 0 0
RSEL sel_drv sel 1k
VEN en_drv 0 {vdd}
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
* -30 dBm available: EMF amplitude 20 mV, on from 0.55 us
VS emf 0 sin(0 20m 2.44e9 0.55u)
RS emf rf_in 50
CL rf_out 0 150f

* TESTER
* Voltmeter of 1 MOhm and 2 pF behind the detector's follower. The follower slews TEST
* up in about 0.1 us after SW_DET closes; the tone-off reading follows at 0.52 us. The
* tone-on reading starts 50 ns after the tone, where dV is within about 3 % of its final
* value at tt, and is also the gain window (25 periods, 10.25 ns).
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(rf_out) v(test)
* Trapezoidal integration at trtol=7 holds the step to about 19 points a period of the
* tone by truncation error alone, and the tone-off part runs with long steps. Gear at
* trtol=2 (44 points a period) damped the tone's gain by 0.11 dB against trtol=1; the
* trapezoidal rule does not damp (tests/test_tone_integration.py, doc/design_notes.rst)
option method=trap trtol=7
tran 1n 0.611u 0 1n
wrdata tm.txt v(rf_in) v(rf_out) v(test)
.endc
.end
