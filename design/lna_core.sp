.include lna_det.sp

.subckt lna_core VDD VSS G S D IB DET_EN VDET

* INPUT PAIR
* M1: 60 fingers x 3 um at L = 0.13 um, 18 uA/um (Vgs about 0.58 V, gm/Id about 11).
* Cgg of about 220 fF with Cext gives Ct of about 360 fF (Q_in about 1.8); 60 fingers
* keep R_g = R_sh W/(12 n^2 L) well under 2 ohm with gates contacted at both ends.
XM1 DM G S VSS sg13_lv_nmos w=180u l=0.13u ng=60
* M2: cascode, 40 fingers x 3 um; smaller than M1 to keep the DM node light, wide
* enough for Vds1 of about 0.55 V at 3.3 mA.
XM2 D CG DM VSS sg13_lv_nmos w=120u l=0.13u ng=40
* Cext: 9.5 um x 9.5 um MIM, about 140 fF, sets Ct = Cgs + Cext for the noise match
XCEXT G S cap_cmim w=9.5u l=9.5u

* CASCODE GATE
* The gate is tied to VDD through 200 ohm and held by 1 pF, which damps the
* cascode's input resonance instead of leaving an undamped supply path.
XRCG VDD CG VSS rsil w=1u l=28u
XCCG CG VSS cap_cmim w=26u l=26u

* BIAS MIRROR
* M3: 3 fingers of M1's finger, N = 20; fed with 165 uA by lna_bias. The diode node
* is held by 2 pF so that M3's noise is filtered before RG.
XM3 IB IB VSS VSS sg13_lv_nmos w=9u l=0.13u ng=3
XCB3 IB VSS cap_cmim w=36u l=36u
* RG: rhigh, about 10 kOhm: 7 squares of 0.5 um plus heads. Its shunt noise at the
* gate is below 0.03 of F; RG (CB + Ct) settles the bias in about 50 ns.
XRG IB G VSS rhigh w=0.5u l=3.4u

* DETECTOR
XDET VDD VSS D DET_EN VDET lna_det

* WIRE LOADS
XCPG G VSS cparasitic c=15f
XCPS S VSS cparasitic c=10f
XCPD D VSS cparasitic c=20f
XCPM DM VSS cparasitic c=8f
XCPB IB VSS cparasitic c=5f

.ends lna_core
