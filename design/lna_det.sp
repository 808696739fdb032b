.subckt lna_det VDD VSS D DET_EN VDET

* ENABLE
XMIE DET_ENB DET_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIEP DET_ENB DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* PTAT REFERENCE
* Weak-inversion beta-multiplier, I = n V_T ln(K) / R with K = 4. R is one unit of the
* rhigh resistor that R_out is built from, so the slope keeps R_out/R = 12. About
* 4.5 uA a branch at tt.
* The pair is at L = 0.5 um like the squaring pair, so that its n follows the pair's
* over the MOS corners: at L = 0.13 um the corner models differ by 10 % in n, which
* moved the detector slope by +1 dB at ss. MK1 and MK2 hold MN2's drain at MN1's,
* so that neither DIBL nor the supply enters n V_T ln K.
XMN1 NREF NREF VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMN2 N2D NREF NS VSS sg13_lv_nmos w=40u l=0.5u ng=8
XMK1 NCAS NCAS NREF VSS sg13_lv_nmos w=5u l=0.5u
XMK2 PREF NCAS N2D VSS sg13_lv_nmos w=5u l=0.5u
XRREF NS VSS VSS rhigh w=0.5u l=3u
* PMOS units of 4 um / 2 um: long enough that the mirrors' Vsd spread stays out of
* the ratios
XMP1 NCAS PREF VDD VDD sg13_lv_pmos w=4u l=2u
XMP2 PREF PREF VDD VDD sg13_lv_pmos w=4u l=2u
* Off state: both gate lines clamped, under 1 uA from the supply
XMCN NREF DET_ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCP PREF DET_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* START-UP
* DET_EN's edge kicks the gate lines through CK1, CK2 and CK3, so the reference is
* within 3 % of its current 250 ns after DET_EN even at ss_cold, where it runs about
* 2 uA a branch into the drawn core's wiring. CK3 on NREF was added after the extracted
* core read 23 % low there.
* The static leg stays for a slow DET_EN: the weak pull-up drives KICK high, MS2 pulls
* PREF into the cascode line, and MS1, a copy of MN1, pulls KICK low once it runs.
XMSP KICK VSS DET_EN VDD sg13_lv_pmos w=0.15u l=4u
XMS1 KICK NREF VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMS2 NCAS KICK PREF VSS sg13_lv_nmos w=8u l=0.13u ng=2
XCK1 PREF DET_ENB cap_cmim w=10u l=10u
XCK2 NCAS DET_EN cap_cmim w=6u l=6u
XCK3 NREF DET_EN cap_cmim w=13u l=13u

* SQUARING PAIR BIAS
XMP3 NB PREF VDD VDD sg13_lv_pmos w=4u l=2u
XMNB NB NB VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8
* About 30 kOhm into about 0.2 pF at the tap: a 25 MHz corner, far below f0, and the
* tap settles in under 50 ns after DET_EN
XRB NB TAP VSS rhigh w=0.5u l=11u

* CASCODE BIAS
* MCQ holds MSQ's drain near MNB's, whatever VDD and the PMOS corner do
XMP4 VC PREF VDD VDD sg13_lv_pmos w=4u l=2u
XMNC1 VC VC VC2 VSS sg13_lv_nmos w=24u l=0.13u ng=4
XMNC2 VC2 VC2 VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4

* TAP
* 63 fF of MIM over 60 fF of MIM and MSQ's gate. With the MIM corner the ratio moves
* against the pin-voltage term of the input match.
XCTT D TAP cap_cmim w=6.5u l=6.5u
XCTB TAP VSS cap_cmim w=6.3u l=6.3u

* SQUARING PAIR
* MSQ at 0.12 uA/um is deep in weak inversion, where its current gains
* I_D A^2/(4 n^2 V_T^2) at tap amplitude A
XMSQ SQD TAP VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8
XMCQ SQ VC SQD VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMPD SQ SQ VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XMPO VRC SQ VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XCSQ SQ VDD cap_cmim w=5u l=5u

* REPLICA SINK
* 0.6 of I_D through a long-channel mirror, so that VRC sits on a pedestal of about
* 0.26 V with no tone (0.21 V at ss_cold) and pair mismatch cannot clip it. A sink
* at L = 0.13 um in weak inversion had 35 uS of output conductance against R_out's
* 50 uS, and that conductance followed the MOS corner.
XMP5 NR PREF VDD VDD sg13_lv_pmos w=4u l=2u
XMNR NR NR VSS VSS sg13_lv_nmos w=20u l=1u ng=5
XMRP VRC NR VSS VSS sg13_lv_nmos w=12u l=1u ng=3

* OUTPUT FILTER
* R_out: 12 units of RREF, about 100 kOhm; with 50 fF, tau is 5 ns
XROUT1 VRC RO1 VSS rhigh w=0.5u l=3u
XROUT2 RO1 RO2 VSS rhigh w=0.5u l=3u
XROUT3 RO2 RO3 VSS rhigh w=0.5u l=3u
XROUT4 RO3 RO4 VSS rhigh w=0.5u l=3u
XROUT5 RO4 RO5 VSS rhigh w=0.5u l=3u
XROUT6 RO5 RO6 VSS rhigh w=0.5u l=3u
XROUT7 RO6 RO7 VSS rhigh w=0.5u l=3u
XROUT8 RO7 RO8 VSS rhigh w=0.5u l=3u
XROUT9 RO8 RO9 VSS rhigh w=0.5u l=3u
XROUT10 RO9 RO10 VSS rhigh w=0.5u l=3u
XROUT11 RO10 RO11 VSS rhigh w=0.5u l=3u
XROUT12 RO11 VSS VSS rhigh w=0.5u l=3u
XCF VRC VSS cap_cmim w=5.8u l=5.8u

* FOLLOWER
* Drives the mux and the tester's 2 pF, so TEST settles with the filter's 5 ns and
* not with R_out's. Body at its source: gain near 1 over the corners. VDET sits
* about 0.6-0.7 V, where both devices of the mux's gate conduct at ss_cold.
XMPF VDET PREF VDD VDD sg13_lv_pmos w=16u l=1u ng=4
XMFO VSS VRC VDET VDET sg13_lv_pmos w=20u l=0.25u ng=4

.ends lna_det
