.subckt lna_bias VDD VSS IB_CORE

* CONSTANT-GM CORE
* Beta-multiplier: gm(MNA) = 2 (1 - 1/sqrt(K)) / R = 1/R with K = 4. MNA is at M1's
* density (15 against 17.6 uA/um, L = 0.13 um), so M1's gm follows 1/R too and Re Zin = gm Ls/Ct
* keeps the rsil spread (+-14 %) rather than the MOS one.
* Headroom, ss_cold at 1.08 V: MNA's Vgs is 0.65 V, leaving 0.43 V across MPA against
* its Vdsat of 0.21 V; MPB's Vsg of 0.68 V leaves 0.34 V for MNB and 0.06 V for R.
XMNA NA NA VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMNB PB NA NS VSS sg13_lv_nmos w=8u l=0.13u ng=8
* R: rsil, 2.8 kOhm
XRB NS VSS VSS rsil w=1u l=400u
* PMOS mirror at L = 0.5 um for output resistance; each unit is 2 um
XMPA NA PB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XMPB PB PB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XCPB PB VDD cap_cmim w=20u l=20u

* START-UP
* The weak pull-up keeps SU high while NA is low, and MS2 then pulls PB into NA.
* Once MNA conducts, MS1 sinks the pull-up and MS2 turns off. The pull-up is static,
* so the loop also leaves its zero-current state with VDD already up.
XMSP SU VSS VDD VDD sg13_lv_pmos w=0.15u l=8u
XMS1 SU NA VSS VSS sg13_lv_nmos w=2u l=0.13u
XMS2 NA SU PB VSS sg13_lv_nmos w=1u l=0.13u

* CORE FEED
* About 320 uA into M3 (1/10 of M1): 11 units of MPA. Headroom, ss_cold: 0.44 V
* across MPC against its Vdsat of 0.21 V.
XMPC IB_CORE PB VDD VDD sg13_lv_pmos w=44u l=0.5u ng=22

* WIRE LOADS
XCPW IB_CORE VSS cparasitic c=20f
XCPN PB VSS cparasitic c=10f

.ends lna_bias
