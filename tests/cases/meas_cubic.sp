Measurement test case: two tones through a cubic amplifier
* Run here with "ngspice -b meas_cubic.sp".

* Two tones of -35 dBm available at 2.4 and 2.5 GHz (EMF 11.2468 mV peak each)
* into a 50 ohm pin; the output is 10 x - 4000 x^3 of the pin voltage x.
VA emfa 0 dc 0 sin(0 11.2468m 2.4g)
VB emfb emfa dc 0 sin(0 11.2468m 2.5g)
RS emfb pin 50 noisy=0
RPIN pin 0 50
BCUBIC rf_out 0 v = 10*v(pin) - 4000*v(pin)*v(pin)*v(pin)
RLOAD rf_out 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 10n 0 10p
wrdata meas_cubic_tran.txt v(rf_out)
.endc
.end
