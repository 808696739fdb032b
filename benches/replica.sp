LNA bias replica against the core current: lna_core with its bias feed, REP_EN switched on
.include ../design/lna_core.sp
.include ../design/lna_bias.sp

* SUPPLY
VDD vdd 0 {vdd}

* CORE PORTS
* VD carries M1's current alone (the replica finger's drain is its own mirror's); S is
* at VSS as through Ls. The tester's 0.30 V is forced on IREP directly.
VD vdd d 0
XCORE vdd 0 g 0 d ib_core det_en vdet rep_en irep vdd lna_core
XBIAS vdd 0 vdd ib_core lna_bias
VIREP irep 0 0.3

* CONTROL
* REP_EN rises at 20 ns through 1 kOhm with a 1 ns edge; DET_EN stays low. The
* replica has settled to 1e-4 by 60 ns.
VREP rep_drv 0 pwl(0 0 20n 0 21n {vdd})
RREP rep_drv rep_en 1k
VDET det_drv 0 0
RDET det_drv det_en 1k

.control
save i(vd) i(virep)
tran 0.5n 150n 0 1n
meas tran m_core avg i(vd) from=100n to=150n
meas tran m_rep avg i(virep) from=100n to=150n
let ratio = abs(m_core / m_rep)
let error = 100 * (abs(m_rep) / (abs(m_core) / 60) - 1)
echo "rep_ratio = $&ratio"
echo "rep_error_pct = $&error"
.endc
.end
