.include ind_q10.sp
.include lna_core.sp
.include lna_bias.sp
.include lna_mux.sp
.include lna_esd.sp

.subckt lna VDD VSS RF_IN RF_OUT TEST TEST_EN SEL CLK RST_N EN GAIN

* INPUT PROTECTION
* XESD1, primary: the kit's 2 kV pair at the pad, ahead of CB, so the pin's pulse is
* clamped to a rail before it reaches the DC block.
XESD1 RF_IN VDD VSS lna_esd
* XESD2, secondary at G: during an HBM pulse G's only DC path is RG into IB's 2 pF, so CB
* and Ct would put most of the pin's voltage across M1's gate, and the primary drops
* about 11 V in its own series resistance at 1.33 A (review H3). Its capacitance counts
* in Ct, so Cext is smaller by about as much.
XESD2 G VDD VSS lna_esd

* INPUT MATCH
* CB: 4 pF MIM DC block; its 16 ohm of reactance is taken up by Lg
XCB RF_IN N1 cap_cmim w=52u l=52u
* Lg: 1/(w0^2 Ct) - Ls less CB's share, at Q = 10. Set against the extracted core, whose
* finger-by-finger devices and wiring add about 15 % to Ct: 11 nH left the input
* resonance low and S11 at -10.7 dB at tt. The pin's capacitance ahead of CB (the pad and
* XESD1, about 135 fF) turns the 50 ohm source into Rs/(1 + jw C_pin Rs), which Lg takes up
* as Rs^2 C_pin more inductance; G's pair is in Ct and Cext is smaller by as much. 9.7 nH
* puts the high-gain S11 minimum at 2.446 GHz and the band's worst at -20.0 dB at tt
* (9.55 nH: minimum at 2.464 GHz, -18.6 dB).
XLG N1 G ind_q10 l=9.7n
* Ls: Re Zin = gm Ls / Ct = 50 ohm less the series loss of Lg and Ls
XLS S VSS ind_q10 l=0.45n

* CORE
XCORE VDD VSS G S RF_OUT IB_CORE DET_EN VDET REP_EN IREP GAIN lna_core

* LOAD
* Rdq of rsil (about 100 ohm) sets R_p and so the gain, Av = 2 Q_in gm R_p. Ld (9 nH)
* with about 300 fF at RF_OUT (M2, tap, wiring, the 150 fF next stage) resonates near
* 3 GHz, but Rdq leaves the tank a Q below 1, so the load is nearly resistive across
* the band. rsil tracks the bias R, so gm R_p holds over the resistor corners.
XLD VDD RF_OUT ind_q10 l=9n
XRDQ VDD RF_OUT VSS rsil w=6u l=84u

* BIAS AND TEST
* EN = 0 powers the macro down: lna_bias clamps its loop at zero current and pulls
* IB_CORE (so G, through RG) to VSS, and lna_ctrl is held in reset, so the detector, the
* replica and both switches are off. Nothing else needs EN: the core draws only leakage
* with its gate at VSS.
XBIAS VDD VSS EN IB_CORE lna_bias
XMUX VDD VSS VDET IREP TEST SW_DET SW_REP lna_mux
XCTRL VDD VSS CLK RST_N EN TEST_EN SEL DET_EN REP_EN SW_DET SW_REP lna_ctrl

* SUPPLY DECOUPLING
XCDEC1 VDD VSS cap_cmim w=50u l=50u
XCDEC2 VDD VSS cap_cmim w=50u l=50u

* WIRE LOADS
* RF_IN: the kit's bondpad PCell (80 um octagon on the top metals) with its metal ring, 45
* to 50 fF by magic's ihp-sg13g2 extraction figures (TopMetal2 3.2 aF/um2 and 31 aF/um of
* edge; the bare octagon alone is about 25 fF), the ring's 50 fF taken as the match's
* conservative side, and 30 fF of wiring to CB and XESD1. The kit's bondpad SPICE model
* is empty, so the pad is carried here.
XCPIN RF_IN VSS cparasitic c=80f
XCPN1 N1 VSS cparasitic c=20f
XCPO RF_OUT VSS cparasitic c=30f
XCPT TEST VSS cparasitic c=50f

.ends lna
