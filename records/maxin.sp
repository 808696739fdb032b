LNA maximum RF input: M1's peak voltages and the pairs' rectified current against tone power
.include ../design/lna.sp
* en and gain at this multiple of VDD: high gain en=1 gain=1, low gain en=1 gain=0,
* power-down en=0
.param en=1
.param gain=1

* SUPPLY AND CONTROL
* RST_N low: the control logic held in reset, its clock stopped
VDD vdd 0 {vdd}
VRST rst_drv 0 0
RRST rst_drv rst_n 1k
VCLK clk_drv 0 0
RCLK clk_drv clk 1k
VTEN ten_drv 0 0
RTEN ten_drv test_en 1k
VSEL sel_drv 0 0
RSEL sel_drv sel 1k
VEN en_drv 0 {en*vdd}
REN en_drv en 1k
VGAIN gain_drv 0 {gain*vdd}
RGAIN gain_drv gain 1k

* TONE STAIRCASE
* Available power p0 + dp k dBm in step k = 0 .. nstep-1, each held for hold periods of
* the 2.44 GHz tone; the EMF is sqrt(8 R_s P). A step starts at a zero crossing, so the
* source's voltage stays continuous. scripts/esd_records.py reads this line.
.param p0=-20 dp=2 nstep=16 hold=14 f0=2.44e9
BS emf 0 v = {sqrt(8*50*1e-3)} * pow(10, ({p0} + {dp} * min(floor(time * {f0} / {hold}), {nstep} - 1)) / 20)
+ * sin(2 * pi * {f0} * time)
RS emf rf_in 50
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
set wr_singlescale
set wr_vecnames
* M1's terminals on the schematic core (DM, the M1-M2 node, is a net there) and the
* four pad diodes' currents: anode PAD to VDD, anode VSS to PAD, forward positive
save v(rf_in) v(xdut.g) v(xdut.s) v(xdut.xcore.dm)
save @d.xdut.xesd1.xdvdd.diodevdd_2kv[id] @d.xdut.xesd1.xdvss.diodevss_2kv[id]
save @d.xdut.xesd2.xdvdd.diodevdd_2kv[id] @d.xdut.xesd2.xdvss.diodevss_2kv[id]
* 40 points a period hold a sine's peak within 0.3 %
* nstep hold / f0 = 91.80 ns
tran 10p 91.81n 0 10p
wrdata maxin.txt v(rf_in) v(xdut.g) v(xdut.s) v(xdut.xcore.dm) @d.xdut.xesd1.xdvdd.diodevdd_2kv[id] @d.xdut.xesd1.xdvss.diodevss_2kv[id] @d.xdut.xesd2.xdvdd.diodevdd_2kv[id] @d.xdut.xesd2.xdvss.diodevss_2kv[id]
.endc
.end
