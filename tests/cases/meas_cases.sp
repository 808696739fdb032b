Measurement test cases: resistive pads written by wrdata
* Run here with "ngspice -b meas_cases.sp". The source resistors are noiseless and
* .temp 16.85 puts the pads at 290 K, so the series pad's noise factor is its loss.

* SERIES PAD FOR NF
* 50 ohm series into a 50 ohm load: H = 1/3, F = 6 (7.78 dB)
VS emf 0 dc 0 ac 1 sin(0 1 1e9)
RS emf rf_in 50 noisy=0
RSERIES rf_in rf_out 50
RLOAD rf_out 0 50

* MATCHED PI PAD FOR MU
* 6.02 dB pad for 50 ohm: S11 = S22 = 0, S21 = S12 = 1/2, mu = 4
V1 emf1 0 dc 0 ac 1
R1 emf1 p1 50 noisy=0
RSHUNT1 p1 0 150
RSERIES2 p1 p2 37.5
RSHUNT2 p2 0 150
R2 p2 emf2 50 noisy=0
V2 emf2 0 dc 0 ac 0

.temp 16.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 2.44e9 2.44e9
wrdata meas_pad_gain.txt v(rf_out)
noise v(rf_out) VS lin 1 2.44e9 2.44e9
wrdata meas_pad_noise.txt onoise_spectrum

ac dec 1 1e8 1e10
alter V1 ac = 0
alter V2 ac = 1
ac dec 1 1e8 1e10
let v1a = ac2.v(p1)
let v2a = ac2.v(p2)
let v1b = ac3.v(p1)
let v2b = ac3.v(p2)
wrdata meas_pad_s2p.txt v1a v2a v1b v2b

tran 0.1n 1n
wrdata meas_tran.txt v(rf_out) i(vs)
.endc
.end
