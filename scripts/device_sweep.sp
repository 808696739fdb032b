sg13_lv_nmos sweep for LNA sizing (L = 0.13 um, W = 10 um, Vds = 0.6 V, tt, 27 C)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

* 4 fingers of 2.5 um, close to the finger width of the input device
vd d 0 0.6
vg g 0 0.6 ac 1
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gate capacitance check point
ac lin 1 10meg 10meg
let cgg_ac = -imag(i(vg)) / (2 * pi * 10e6)
wrdata device_sweep_ac.dat cgg_ac

* fine sweep for the third derivative of Id
save i(vd) @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[cgg] @n.xm1.nsg13_lv_nmos[cgd]
+ @n.xm1.nsg13_lv_nmos[cgsol] @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[sid]
dc vg 0.2 1.0 2m
let id = -i(vd)
let gm_op = @n.xm1.nsg13_lv_nmos[gm]
* gate-source incl. bulk and overlap; gate-drain incl. overlap
let cgs_op = @n.xm1.nsg13_lv_nmos[cgg] - @n.xm1.nsg13_lv_nmos[cgd] + @n.xm1.nsg13_lv_nmos[cgsol]
let cgd_op = @n.xm1.nsg13_lv_nmos[cgd] + @n.xm1.nsg13_lv_nmos[cgdol]
let sid = @n.xm1.nsg13_lv_nmos[sid]
wrdata device_sweep_dc.dat id gm_op cgs_op cgd_op sid
.endc
.end
