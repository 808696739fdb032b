.subckt lna_bias VDD VSS EN IB_CORE

* CONSTANT-GM CORE
* Beta-multiplier with K = 16: gm(MNA) = 2 (1 - 1/sqrt(K)) / R = 1.5/R. MNA runs at M1's
* inversion level (gm/Id 11.3 against M1's 10.7 /V at tt), so M1's gm follows 1/R too and
* Re Zin = gm Ls/Ct keeps the rsil spread (+-14 %) rather than the MOS one.
* Sizes for mismatch: the kit draws each instance's Vt offset as 3.9 mV um/sqrt(W L) and a
* 2 nm length offset. MNA 2/0.13 um with MNB 8/0.13 um (K = 4) gave the pair 9.4 % sigma of
* the core current; at L = 1 um and K = 16 it is 1.0 % (300 draws of a DC deck of this
* block with M3 and M1). L = 1 um, not 0.39 um: the halo of the 0.13 um device holds its
* Vt high, so the same W/L at 0.39 um sat at gm/Id 13.6 (NA 0.39 V against 0.58 V), and
* at M1's gm/Id a 0.39 um pair gave 2.4 %.
* Headroom, ss_cold at 1.08 V: MNA's Vgs is 0.44 V, leaving 0.64 V across MPA against
* its Vdsat of 0.21 V; MPB's Vsg of 0.67 V leaves 0.30 V for MNB (Vdsat 0.09 V) and
* 0.11 V for R.
XMNA NA NA VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMNB PB NA NS VSS sg13_lv_nmos w=128u l=1u ng=32
* R: rsil, 4.7 kOhm; 31 uA a branch at tt
XRB NS VSS VSS rsil w=1u l=682u
* PMOS mirror at L = 1 um for output resistance and matching; each unit is one 4/1 um
* finger, four times the area of the 2/0.5 um unit, which gave MPA and MPB 2.0 % sigma
* of the core current (now 0.9 %)
XMPA NA PB VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XMPB PB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XCPB PB VDD cap_cmim w=20u l=20u

* START-UP
* The weak pull-up keeps SU high while NA is low, and MS2 then pulls PB into NA.
* Once MNA conducts, MS1 sinks the pull-up and MS2 turns off. The pull-up is sourced
* from EN, as the detector's is from DET_EN, and MSH holds SU low while EN = 0: the leg
* is off while the macro is off (armed against the clamps below it drew 0.40 mA at tt
* and 0.65 mA at ff_cold, review F1) and re-arms on EN's rising edge. While EN = 1 the
* pull-up is static, so the loop also leaves its zero-current state after a slow supply
* ramp. MS1 has MNA's length: NA runs at 0.38 to 0.44 V, where a 0.13 um MS1 could not
* sink the pull-up at ss_cold (SU sat at 0.94 V, MS2 conducted and the feed fell 2 %).
XMSP SU VSS EN VDD sg13_lv_pmos w=0.15u l=8u
XMS1 SU NA VSS VSS sg13_lv_nmos w=2u l=1u
XMS2 NA SU PB VSS sg13_lv_nmos w=1u l=0.13u
XMSH SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* POWER-DOWN
* EN = 0 holds the loop at zero current (NA at VSS, PB at VDD, so MPC feeds nothing)
* and pulls M3's diode node, and through RG M1's gate, to VSS. Small devices: they
* carry no current in either state, only the charge of the nodes they clamp.
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMCN NA ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMCP PB EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMCI IB_CORE ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
* WAKE-UP KICK
* The pair's gates hold about 2 pF on NA and on PB (MNB 128 um x 1 um; MPC 88 um x 1 um
* with CPB), so the static leg alone is slow to lift them (review F4). EN's edge lifts NA
* through CKN and ENB's pulls PB down through CKP, 0.34 pF each against about 2 pF, so
* by about 0.2 V (by the capacitances, not a run), near half of NA's 0.44 V and a third
* of PB's 0.6 V below VDD; the leg finishes the start. The core current is within 2 % of
* its final value 0.27 to 0.57 us after EN (powerdown bench at the four corners).
XCKN NA EN cap_cmim w=15u l=15u
XCKP PB ENB cap_cmim w=15u l=15u

* CORE FEED
* About 336 uA into M3 (1/10 of M1): 11 units of MPB. Headroom, ss_cold: 0.43 V
* across MPC against its Vdsat of 0.21 V.
XMPC IB_CORE PB VDD VDD sg13_lv_pmos w=88u l=1u ng=22

* WIRE LOADS
XCPW IB_CORE VSS cparasitic c=20f
XCPN PB VSS cparasitic c=10f

.ends lna_bias
