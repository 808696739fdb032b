.include lna_det.sp

.subckt lna_core VDD VSS G S D IB DET_EN VDET REP_EN IREP GAIN

* INPUT PAIR
* M1: 60 fingers x 3 um at L = 0.13 um, 17.6 uA/um (Vgs 0.58 V, gm 34 mS at tt).
* With Cext, G's ESD pair and M1's Miller Cgd, Ct comes to about 410 fF at the input resonance, so
* Q_in = 1/(2 R_s w0 Ct) is about 1.6, inside the band where the sizing table's total F
* is within 0.05 dB of its least. 60 fingers keep R_g = R_sh W/(12 n^2 L) at 0.2 ohm
* with gates contacted at both ends.
* Headroom, ss_cold at 1.08 V: Vds1 = 0.38 V against Vdsat 0.15 V; Vds2 = 0.67 V
* against 0.16 V; RF_OUT swings about 0.1 V at the -30 dBm test tone.
XM1 DM G S VSS sg13_lv_nmos w=180u l=0.13u ng=60
* M2: the cascode, split for the gain step into fingers of 3 um x 0.13 um. M2A, 15
* fingers, always on the cascode gate; M2B, 45 fingers, on GH, the cascode bias in high
* gain and VSS in low; M2S, 45 fingers, steers to VDD on GL in low gain. Low gain sends
* M1's signal current to the load through 15 of 60 equal fingers at one gate, one source
* and drains 0.1 to 0.3 V apart: 20 log 4 = 12.0 dB, a device ratio, while M1's bias and
* the input match are unchanged. 60 fingers on in either mode, not the 40 of the single
* cascode: at -10 dBm in low gain M1's current peaks pull DM down to its knee, and the
* wider cascode holds Vds1 higher (schematic, compression at -10 dBm, ss_cold: 1.14 dB
* with 10/30/30 fingers, 0.92 with 12/36/36, 0.71 with 15/45/45; doc/design_notes.rst).
* High gain loses nothing by it: at tt 18.26 dB and 2.03 dB NF against 18.43 and 2.03
* with the single 40-finger M2.
* Against a switched rsil shunt across the load (28 ohm of rsil and a 200 um PMOS to VDD
* on RF_OUT, run on the schematic at tt and ss_cold): the shunt's step is a ratio against
* Rdq and the tank, 10.7 and 10.1 dB where steering gives 12.4 and 12.1 dB, and its switch
* costs 0.23 dB of high gain on RF_OUT; it keeps a lower low-gain NF (2.8 against 6.2 dB
* at tt), inside nf_lo either way. Steering is kept for a step that holds over corners.
XM2A D CG DM VSS sg13_lv_nmos w=45u l=0.13u ng=15
XM2B D GH DM VSS sg13_lv_nmos w=135u l=0.13u ng=45
XM2S VDD GL DM VSS sg13_lv_nmos w=135u l=0.13u ng=45
* Cext: 7.4 um x 7.4 um MIM, 82 fF, part of Ct for the noise match. The secondary ESD pair
* at G (lna.sp, XESD2) adds about 52 fF to Ct at G's bias (24 fF to VDD, 28 fF to VSS), so
* Cext is 135 fF less that; the pair's node is G to VSS where Cext's is G to S, so Ls's
* share of Re Zin falls slightly, and Lg centres the band.
XCEXT G S cap_cmim w=7.4u l=7.4u

* CASCODE GATE
* The gate is tied to VDD through 200 ohm and held by 1 pF, which damps the
* cascode's input resonance instead of leaving an undamped supply path.
XRCG VDD CG VSS rsil w=1u l=28u
XCCG CG VSS cap_cmim w=26u l=26u

* GAIN STEERING DRIVE
* GH and GL are driven by inverters whose PMOS sources sit on CG, so the switched gates
* take CG's filtered bias and not VDD's noise; each gate line has its own MIM decoupling
* of 0.75 pF beside its fingers. An ideal short from CG in place of MGLP moved the
* compression at -10 dBm by under 0.01 dB (10/30/30 split, ss_hot), so the switch's
* resistance is not in the signal path. MGHP and MGLP, 20 um in 4 fingers, charge a line's
* 0.75 pF from CCG's 1 pF in nanoseconds; the gainstep bench times the whole change. The
* NMOS only holds a line at VSS. GAIN is buffered once (MGI) from VDD; no clock is involved.
XMGIN GB GAIN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMGIP GB GAIN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMGHN GH GB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMGHP GH GB CG VDD sg13_lv_pmos w=20u l=0.13u ng=4
XMGLN GL GAIN VSS VSS sg13_lv_nmos w=2u l=0.13u
XMGLP GL GAIN CG VDD sg13_lv_pmos w=20u l=0.13u ng=4
XCGH GH VSS cap_cmim w=22.5u l=22.5u
XCGL GL VSS cap_cmim w=22.5u l=22.5u

* BIAS MIRROR
* M3: 6 fingers of M1's finger, N = 10; fed with about 320 uA by lna_bias. Six fingers,
* not three: each finger is its own draw in the kit's mismatch model, and three left M3
* alone at about 4 % sigma of the core current (review E3/F4); six give about 2.8 % for
* +0.16 mA. The diode node is held by 2 pF so that M3's noise is filtered before RG.
* Headroom, ss_cold: M3's Vgs of 0.64 V leaves 0.44 V across the feeding PMOS.
XM3 IB IB VSS VSS sg13_lv_nmos w=18u l=0.13u ng=6
XCB3 IB VSS cap_cmim w=36u l=36u
* RG: rhigh, 11 kOhm in .noise (7 squares of 0.5 um and the heads). Its shunt noise at
* the gate is about 0.02 of F; RG (CB + Ct) settles the bias in about 50 ns.
XRG IB G VSS rhigh w=0.5u l=3.4u

* BIAS REPLICA
* Eight fingers of M1 under a cascode at M2's density, with the same gate bias and the
* same cascode gate: they run at M1's Vgs and Vds, so the replica follows I_core wherever
* M1's short channel makes the M3 mirror drift (M1's Vds is 0.38 V at ss_cold against
* M3's 0.64 V). Eight fingers, not one: each finger draws its own 2 nm length and Vt
* offset in the kit's mismatch model, and one finger's ratio spread over 32 samples at
* tt was sigma 7.7 % extracted against the plan's 10 % (doc/design_notes.rst). A PMOS
* mirror turns the current round and scales it down, so I_REP = I_core/60 at the
* tester's 0.30 V, which leaves 0.78 V over MRPO against the diode's 0.5 V; at L = 0.5 um
* that Vsd step adds about 2.4 % (an 8:1 mirror read +2.37 % at tt), so the diode has 66
* fingers to MRPO's 8 and the ratio is 8.25. With 5 um fingers on both sides, Vsg stays
* near 0.5 V, which leaves MRC 0.21 V at ss_cold against its Vdsat of 0.17 V. MRPO sits
* between the diode's two halves. Off, the gate is held at VSS and MRPU holds RD at
* VDD, so the mirror is off outright and no node of the branch is left to leakage.
XMIR REP_ENB REP_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIRP REP_ENB REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMRSN IB REP_EN RGATE VSS sg13_lv_nmos w=1u l=0.13u
XMRSP IB REP_ENB RGATE VDD sg13_lv_pmos w=2u l=0.13u
XMROFF RGATE REP_ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMR RDM RGATE S VSS sg13_lv_nmos w=24u l=0.13u ng=8
XMRC RD CG RDM VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMRPD RD RD VDD VDD sg13_lv_pmos w=330u l=0.5u ng=66
XMRPO IREP RD VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
XMRPU RD REP_EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* DETECTOR
XDET VDD VSS D DET_EN VDET lna_det

.ends lna_core
