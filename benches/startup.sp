LNA bias start-up: supply ramp, and release from a held zero-current state
.include ../design/lna.sp

* SUPPLY
* Run 1 ramps VDD from 0 in 1 us. Run 2 starts with VDD up and the beta-multiplier's
* gate lines held at zero current until 2 us, as after a very slow supply ramp.
.param held=0
BVDD vdd_src 0 v = {vdd} * min(1, time/1u + {held})
VIDD vdd_src vdd 0
BHOLD hold 0 v = {held} * (time < 2u ? 1.2 : 0)
SHN xdut.xbias.na 0 hold 0 swhold
SHP vdd xdut.xbias.pb hold 0 swhold
.model swhold sw vt=0.6 vh=0.1 ron=10 roff=1e13

* CONTROL
* RST_N low keeps normal mode; normal mode needs no clock
VRST rst_drv 0 0
RRST rst_drv rst_n 1k
VCLK clk_drv 0 0
RCLK clk_drv clk 1k
VTEN ten_drv 0 0
RTEN ten_drv test_en 1k
VSEL sel_drv 0 0
RSEL sel_drv sel 1k
* EN tied to the supply, so the macro is on from the ramp
REN vdd en 1k
RGAIN vdd gain 1k

* PORTS
RS rf_in 0 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
save i(vidd)
* Steps up to 100 ns where nothing moves: the settling time is read between points, so
* it is good to a step (1 % of the row's 10 us); at ss_cold it read 1.057 us against
* 1.055 us at a 20 ns limit, with 666 points against 2203 for both runs
tran 10n 20u 0 100n
let i_vdd = i(vidd)
wrdata startup_ramp.txt i_vdd
alterparam held=1
reset
tran 10n 20u 0 100n
let i_vdd = i(vidd)
wrdata startup_hold.txt i_vdd
.endc
.end
