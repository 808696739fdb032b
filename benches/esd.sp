RF_IN protection at DC: the pin's clamp beyond each rail at +-1 mA and G's bias beside the secondary
.include ../design/lna.sp

* SUPPLY AND CONTROL
* Powered, EN = 1, GAIN = 1, normal mode; no tone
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
VGAIN gain_drv 0 {vdd}
RGAIN gain_drv gain 1k

* PORTS
* The 50 ohm source at rest for G's bias; the forced current runs with the source lifted,
* so that all of it reaches the pin's clamps. IFORCE flows from ground into RF_IN.
VS src 0 dc 0
RS src rf_in 50
IFORCE 0 rf_in dc 0
CL rf_out 0 150f
RTEST test 0 1meg
CTEST test 0 2p

XDUT vdd 0 rf_in rf_out test test_en sel clk rst_n en gain lna

.control
* G's bias: the secondary at G leaks into RG, and a pair wired the wrong way at G would
* pull G off M3's diode node, IB_CORE, and so M1's current off its mirror
op
let gate_shift = abs(v(xdut.g) - v(xdut.ib_core)) * 1000
echo "v_g = $&v(xdut.g)"
echo "v_ib_core = $&v(xdut.ib_core)"
echo "gate_shift_mv = $&gate_shift"
* THE CLAMP: +1 mA and -1 mA forced into RF_IN, the source lifted
alter rs resistance = 1e12
alter iforce dc = 1m
op
let clamp_pos = v(rf_in) - v(vdd)
echo "esd_clamp_pos_v = $&clamp_pos"
alter iforce dc = -1m
op
let clamp_neg = 0 - v(rf_in)
echo "esd_clamp_neg_v = $&clamp_neg"
* op2 is the +1 mA run's plot
let worse = op2.clamp_pos
if clamp_neg > worse
  let worse = clamp_neg
end
echo "esd_clamp_v = $&worse"
.endc
.end
