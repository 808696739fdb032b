.subckt lna_det VDD VSS D DET_EN VDET

* ENABLE
XMIE DET_ENB DET_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIEP DET_ENB DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* PTAT REFERENCE
* Weak-inversion beta-multiplier: I = n V_T ln(K) / R with K = 4 and R of rsil, the
* same material as R_out, so that the detector slope keeps R_out/R. 3 uA a branch
* keeps MN1 at 0.3 uA/um, in weak inversion.
* Headroom, ss_cold at 1.08 V: NREF 0.45 V and PREF 0.53 V leave 0.63 V across MP1
* and 0.47 V across MN2 and R.
XMN1 NREF NREF VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMN2 PREF NREF NS VSS sg13_lv_nmos w=40u l=0.13u ng=8
XRREF NS VSS VSS rsil w=0.5u l=1500u
XMP1 NREF PREF VDD VDD sg13_lv_pmos w=2u l=1u
XMP2 PREF PREF VDD VDD sg13_lv_pmos w=2u l=1u
* Off state: both gate lines clamped, under 1 uA from the supply
XMCN NREF DET_ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCP PREF DET_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* START-UP
* Powered from DET_EN itself: the weak pull-up drives KICK high only in test mode.
* KICK pulls PREF into NREF until the reference conducts and MS1 pulls KICK low.
XMSP KICK VSS DET_EN VDD sg13_lv_pmos w=0.15u l=8u
XMS1 KICK NREF VSS VSS sg13_lv_nmos w=4u l=0.13u
XMS2 NREF KICK PREF VSS sg13_lv_nmos w=1u l=0.13u

* SQUARING PAIR BIAS
* x9 mirror: I_D of about 27 uA at tt, 0.34 uA/um in MNB
XMP3 NB PREF VDD VDD sg13_lv_pmos w=18u l=1u ng=9
XMNB NB NB VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16
* About 100 kOhm into about 110 fF at the tap: a 15 MHz corner, far below f0
XRB NB TAP VSS rhigh w=0.5u l=36u

* CASCODE BIAS
* MCQ holds MSQ's drain at a fixed voltage, whatever VDD and the PMOS corner do;
* in weak inversion DIBL would otherwise move I_sq/I_D by tens of percent with VDD.
* VC = Vgs(MNC2, at MNB's density) + Vgs(MNC1, at 1/8 of MCQ's density), so MSQ's
* drain sits about 70 mV below MNB's and MCQ keeps 0.18 V at ss_cold, 1.08 V.
XMP4 VC PREF VDD VDD sg13_lv_pmos w=2u l=1u
XMNC1 VC VC VC2 VSS sg13_lv_nmos w=24u l=0.13u ng=4
XMNC2 VC2 VC2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=3

* TAP
* 63 fF of MIM over 60 fF of MIM and about 50 fF of MSQ's gate: a ratio of about
* 0.3 that follows the MIM corner less than a MIM over a gate alone would.
XCTT D TAP cap_cmim w=6.5u l=6.5u
XCTB TAP VSS cap_cmim w=6.3u l=6.3u

* SQUARING PAIR
* MSQ, as wide as MNB, carries I_sq (0.84 I_D at tt, its drain sitting lower) plus
* I_sq A^2/(4 n^2 V_T^2); MRP, 0.8 of MNB's width, sinks the rest less a pedestal, so
* VDET sits near 0.19 V with no tone and pair mismatch cannot clip it.
* Headroom, ss_cold: SQ at about 0.55 V leaves about 0.18 V over MCQ.
XMSQ SQD TAP VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMRP VDET NB VSS VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMCQ SQ VC SQD VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMPD SQ SQ VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XMPO VDET SQ VDD VDD sg13_lv_pmos w=16u l=1u ng=8
XCSQ SQ VDD cap_cmim w=8u l=8u

* OUTPUT
* R_out 20 kOhm of rsil and 0.25 pF: tau 5 ns alone, 45 ns with the tester's 2 pF.
* VDET stays 0.1-0.3 V, so the mux's NMOS carries it at ss_cold.
XROUT VDET VSS VSS rsil w=0.5u l=1420u
XCF VDET VSS cap_cmim w=13u l=13u

.ends lna_det
