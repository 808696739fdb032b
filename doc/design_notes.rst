Design notes
============

Each design failure met while building the amplifier, with its cause and the fix. The
runs named are hand runs of one block or one bench at the typical corner unless stated.

Detector start-up stayed on
---------------------------

The first detector reference ran at 8.6 uA in MN1 against 4.0 uA in MN2. The start-up
pull-up (0.15/4 um PMOS, about 0.9 uA) was stronger than MS1 could sink with its gate at
the weak-inversion NREF of 0.35 V, so KICK stayed at 0.92 V and MS2 kept injecting
2.3 uA into NREF. MS1 was widened to 4 um and the pull-up lengthened to 8 um; KICK now
sits at 0.17 V and MS2 carries 1e-14 A once the reference runs (``lna_det`` operating
point, tt).

Detector reference out of weak inversion
----------------------------------------

With L = 0.5 um devices at 20 um the PTAT reference came out at 81 uA instead of about
30 uA: at that density the devices were in moderate inversion, where I = n V_T ln K / R
does not hold. The reference now runs 3 uA a branch in L = 0.13 um devices at
0.25 to 0.3 uA/um (gm/Id of 26 to 28 in MNB), and a x7 PMOS mirror gives I_D of about
20 uA.

Squaring device drain voltage
-----------------------------

MSQ's drain sat at VDD less a PMOS Vsg (about 0.6 V) while its bias diode MNB sat at
0.26 V. In weak inversion the DIBL made I_sq 1.6 times I_D, and the ratio followed VDD
through the PMOS diode. A cascode MCQ now holds MSQ's drain at a voltage set by a
two-diode stack (MNC2 at MNB's density, MNC1 below MCQ's), independent of VDD.

A first stack with MNC1 at MCQ's density left MCQ only 20 mV above its Vdsat at
ss_cold, 1.08 V. MNC1 now runs at 1/8 of MCQ's density, which lowers VC by about 70 mV
and leaves MCQ 0.18 V against a Vdsat of 0.10 V at ss_cold. MSQ's drain then sits below
MNB's, and I_sq is 0.87 of I_D at tt (operating points of ``lna_det``, tt and ss_cold).

Control logic mis-latched at the default tolerance
--------------------------------------------------

With ngspice's default reltol of 1e-3 the kit flip-flops changed state on a falling
clock edge, or the run stopped with a too-small time step at the clock node; the
warm-up measured 4 or 10 cycles instead of 8. Every simulation now runs with
``method=gear reltol=1e-4`` (``[spice] options`` in ``signoff/lna.toml``); the sequence
then agrees with reltol 1e-5 to within 5 ps.

Transient cost of the logic
---------------------------

The logic's 562 kit-cell transistors cost about 10 to 20 ms a time point, about 13 times
a run of the same bench with the logic left out. The first test-mode deck, with a fixed
10 ps step over 1.8 us, had not finished after 12 minutes, and a 1.12 us deck at
``trtol=1`` took 10 minutes for 47,000 points. The decks now set ``tstep`` and ``tmax`` to
1 ns and ``trtol=2``, so the truncation error alone holds the step to about 44 points a
period while the tone is on and lets the tone-off parts run with long steps; the tone is
on only while it is measured, and R_out was lowered to 20 kOhm to shorten the settling
that the windows must wait for. In the sign-off run of commit 81b2fb5 a testmode run took
about 9 minutes (at most 10) and a whole run about 13 (at most 17), up to eight runs
sharing the machine; the whole run needed 241 CPU-minutes, past the plan's 180
(``README.md``, Run time).

Gear damping of the transient gain
----------------------------------

Gear integration damps a 2.44 GHz tone: at 44 points a period the transient gain reads
18.05 dB against 18.42 dB from ``.ac`` (testmode and sparam benches at tt; a hand deck
of core and bias alone gave 18.20 dB at 41 points and 18.24 dB at 55 points a period). The test-mode calibration and the gain it is compared
with come from the same transient, so the offset cancels there; ``gain_db`` of the
whole-circuit run is about 0.35 dB pessimistic against the small-signal figure.

Detector slow to turn off
-------------------------

The whole-circuit run now leaves the test mode and compares the supply current, less the
core's, with the first normal-mode window. At tt it read 3.2 uA more 86 ns after DET_EN
fell, against 1 uA allowed. A hand run of the same sequence without the tone showed the
cause. Only the gate lines NREF and PREF are clamped when DET_EN falls. NB, TAP and VC
discharge through their own diode-connected devices, in weak inversion, so MSQ, MCQ and
MRP keep conducting and the PMOS mirrors keep drawing from the supply. The excess was
6.6 uA 25 ns after DET_EN fell, 2.0 uA after 210 ns, 1.0 uA after about 0.65 us and
0.3 uA after 2 us. KICK is left floating at 0.35 to 0.46 V, where it sat at 0.9 mV
before the first test mode. That was the first detector. The detector that replaced it
for the corners (long-channel sink, cascoded PTAT pair, follower) reads 0.25 uA (tt),
0.34 uA (ss_hot), 0.24 uA (ss_cold) and 0.25 uA (ff_cold) after the exit, on the
extracted core, in the clean-clone CI run of commit 95b0279; no clamp was added.

Replica mismatch
----------------

Over 8 fixed-seed mismatch samples at tt the replica bench read I_REP from -21 % to
+14 % of I_M1/60 (sigma 10.8 %) on the schematic, so 2 of 8 samples missed the plan's
10 %. The replica was one 3 um finger of M1 at L = 0.13 um. The kit's mismatch model
gives each device instance its own threshold offset (3.9 mV um over the root of its
area) and its own length offset (2 nm, whatever its size), and the extraction writes
each finger as an instance of its own, so M1's 60 fingers average their draws and the
replica's one finger does not. With the core extracted, 32 samples at tt read -12.0 %
to +21.5 % (sigma 7.7 %, 8 of 32 outside 10 %). The schematic, where M1 is one
instance with one length draw, read sigma 9.6 % over the same 32 seeds. The same runs
read the core current itself with a sigma of about 10 % (0.31 to 0.34 mA of 3.26 mA),
from the M3 mirror's three fingers against M1 (finding R8 of the design review); the
replica follows that current and is judged against it.

Fix (commits 2ec0651 and 70a58b4): the replica is eight fingers of M1 with a cascode of
eight fingers at M2's density, and a PMOS mirror scales the current back to I_core/60,
so the tester reads the same current. Extracted, 32 samples at tt read -2.8 % to +8.7 %
(sigma 3.4 %) with an 8:1 mirror; the mean sat at +2.4 %, which the output's Vsd of
0.78 V against the diode's 0.5 V gives at L = 0.5 um. The diode now has 66 fingers to the
output's 8: -0.67 % at tt without mismatch, -3.7 % to +5.8 % over 8 samples at each of
tt, ss_hot, ss_cold and ff_cold (hand runs), and -2.9 % to +2.2 % at the crossings and
-3.7 % to +4.1 % over the crossings' 8 samples (doc/crossings.rst, commit 9a6fc84). The
replica draws about 0.43 mA more in replica mode only. The sign-off configuration now
holds the row ``replica_mismatch`` (8 samples at tt).

The first sign-off run with eight fingers (clean clone of commit d9d2ec2) failed
``whole_modes`` at tt, ss_hot and ss_cold: I_TEST read -10.6 %, -12.5 % and -11.7 % from
I_core/60. The whole run's post line took I_core from the current in Ls, which also
carries the replica's own current, as I_Ls/61: right for one finger, but eight fingers
draw 8 I_M1/60 there, so I_Ls/61 overstated I_M1/60 by 68/61. The post line now takes
``--rep-draw 8`` and divides by 60 + 8; read again from the same run folders, the four
corners gave -0.38 % (tt), -2.45 % (ss_hot), -1.61 % (ss_cold) and +1.74 % (ff_cold),
with a known-answer test for the draw.

With eight fingers the whole amplifier's operating point at ss_cold no longer converged
with the core extracted (gmin and source stepping failed in the core bench): with the
replica off, the mirror's diode node RD and the cascode's source RDM were held only by
subthreshold leakage at -40 C. MRPU, a 1 um PMOS with its gate on REP_EN, now holds RD at
VDD while the replica is off; the operating point then converged at every corner of the
core's sign-off run.

Measurement tests
-----------------

Two slips in test code were met. In ngspice 45 B-sources, ``x^3`` and ``x**3`` compute
abs(x)^3, which gave a false +15.5 dBm IIP3 on the cubic test amplifier; the case deck
writes the product out. ``pytest.approx`` has a default absolute tolerance of 1e-12,
so comparisons of fF and nH values passed whatever their value; the sizing tests use
``abs=0``.

Miller capacitance in the sizing
--------------------------------

The kit's Cgd is about 0.46 fF/um, mostly overlap. Taken twice into Ct (cascode gain
about -1), it pushes r = Ct/Cgs above 2.1, so no exact noise match exists, and the
least F lands with almost no Cext. The optimum is flat: every design within 0.05 dB of
it has Q_in of 1.11 to 1.67 and Cext of 0 to 202 fF (``make sizing``). The circuit
keeps a 140 fF Cext with Q_in of about 1.6 from the input resonance, inside that band.

Bias replica drifted at ss_cold
-------------------------------

The first replica for the test pin copied the reference branch in ``lna_bias`` through
a PMOS mirror, 1/110 of the core current by the sizes. In the whole-circuit run at
ss_cold it read 18.3 % above I_core/110 and failed the 10 % check of ``whole_modes``:
M1's drain sits at 0.38 V there against M3's 0.64 V, and M1's short channel makes the
20:1 mirror lose 15 %. The replica became one finger of M1 under a cascode at M2's
density, biased from M3's gate and from the cascode gate, so it runs at M1's Vgs and
Vds; a PMOS mirror turns its current round to the test pin. Operating points give
I_core/I_REP of 58.5 (tt), 59.2 (ss_cold), 59.8 (ss_hot) and 57.3 (ff_cold) against the
design ratio of 60. It is eight fingers since (Replica mismatch, above).

Start-up measurement failed on a start that never settled
---------------------------------------------------------

The planted fault (start-up leg left out) was not caught at first: at ss_hot the faulted
ramp run was still rising at 20 us, the start-up measurement stopped with an error, and
a crash is no catch. A run that has not settled by its end now reports the time from its
start to its end as its settling time, a lower bound that the 10 us row rejects, and the
supply current is reported as before.


Detector slope follows the supply
---------------------------------

Raising the squaring current from 20 to 27 uA raised dV at tt only from 26.0 to
26.6 mV: MRP's output conductance (L = 0.13 um in weak inversion) sits in parallel with
R_out and grows with the current. The slope also rises with VDD: at ss_hot, 1.32 V and
27 C, dV is 41.4 mV against 26.6 mV at tt, 1.2 V, 1.9 dB more for 0.5 dB more gain, and
the test-mode error there is 1.45 dB against the 1.5 dB limit (testmode bench, hand
runs of ss_hot at 1.32 V and tt at 1.2 V). The PTAT reference's PMOS mirror and MRP run
at short channel and see VDD through their Vds; a longer MRP and a cascoded reference
mirror are the fixes to try when the corners are closed.

Detector slope followed the MOS corner
--------------------------------------

With the first detector the step dV at 1.2 V and 27 C was +1.0 dB (ss) and -0.9 dB
(ff) from typical, and the test-mode error reached 1.45 dB at ss_hot, 1.32 V. Operating
points of ``lna_det`` alone (hand deck, 80 mV at 2.44 GHz on D, tt, ss and ff with the
resistor and MIM corners held at typical) gave three causes:

- MRP, the replica sink at L = 0.13 um in weak inversion, had 35 uS of output
  conductance (26 uS at ss, 42 uS at ff) against R_out's 50 uS, so the load was
  11.6 kOhm instead of 20 kOhm and followed the corner.
- The PTAT reference ran 2.98 uA (tt), 2.52 uA (ss) and 3.28 uA (ff): MN2's drain sat
  0.26 V above MN1's, and DIBL added about 16 mV to n V_T ln K.
- The squaring device's gm/Id in weak inversion is 27.4, 30.1 and 26.6 1/V at tt, ss
  and ff for L = 0.13 um and flat with the density: the corner models differ by 10 % in
  n, and dV goes as n_ref / n_sq^2.

The fixes, one at a time in the same hand deck: a long-channel sink (L = 1 um) fed from
its own mirror; MK1 and MK2 cascoding the PTAT pair so MN2's drain sits at MN1's, which
held the reference within 2 % from 1.08 to 1.32 V; PMOS mirrors at L = 2 um; the PTAT pair
and the squaring pair both at L = 0.5 um, where n tracks between them. The MOS part of
the slope went from +0.79/-0.31 dB to +0.09/0.00 dB. In the amplifier (testmode bench,
9 points at 27 C, commit 96b68ea) the worst error is now 0.70 dB (ff_cold, 1.08 V)
against 1.45 dB before.

The resistor and MIM corners still move the slope: +0.18/-0.32 dB for rhigh wcs/bcs
(the squaring pair's inversion level follows the reference current) and +0.25/-0.30 dB
for the MIM corners through the tap ratio. R_out is built from twelve units of the
reference resistor, so their ratio holds whatever the heads and the width bias do.

Detector start-up too slow once the pair was lengthened
-------------------------------------------------------

With the reference at L = 0.5 um and 160 um of MN2 the start-up leg could not pull
KICK low at ss (MS1 at 40 um was strong enough at NREF = 0.26 V to hold KICK at
0.77 V and inject 2.6 uA), and later, with a smaller MS1, the loop took over 400 ns to
reach its current at ss_cold, where the reference runs about 1 uA into about 1 pF of
gates. Three changes brought it within 1 % 250 ns after DET_EN at tt, ss_cold, ss_hot
and ff_cold (hand deck of ``lna_det`` with DET_EN stepped): MS2 injects into the
cascode line rather than into NREF, so MK2 conducts from the start; two MIMs couple
DET_EN's edge into both gate lines; the reference runs 4.5 uA a branch with the
mirrors scaled down to keep the branch currents.

Drawing the core
----------------

The core is drawn by ``layout/lna_core.py``. These failures were met on the way to a
clean DRC and LVS (kit decks through ``signoff run signoff/lna_core.toml --only
drc,lvs,pex``):

- EXTB.b and Sal.b: resistor segments at 1.0 and 1.2 um pitch left 0.14 and 0.30 um gaps
  between their own EXTBlock and SalBlock shapes. One block is now drawn over each chain.
- M2.e: on short fingers the source and drain straps were 0.21 um apart over a run
  longer than 1 um, against 0.24 um. The strips now run on to 0.9 um.
- TM1.a: Cext's gate strap was 1.3 um wide against a 1.64 um minimum; widened.
- LVS opens on VDD: the Metal5 of the upper passives started above their via stacks and
  the rail was shorter than the row above it. The Metal5 now starts on the stack and the
  rail spans the row.
- DM drawn as one Metal2 plate came to 69 fF (35 fF to S, 23 fF to D). M2 now sits on M1
  finger on finger with Metal2 bars on the shared drains, and M1's strips are widened
  only where a via lands; with the Metal3 straps of S and D doubled, the core bench went
  from 16.85 to 17.23 dB at tt.

Gain and match on the extracted core
------------------------------------

With the drawn core the gain at tt fell from 18.42 to 17.23 dB and S11 from -15.9 to
-10.7 dB (sparam bench, Lg 11 nH). Extracted capacitance alone was not the cause:
adding the extracted net capacitances to the schematic one at a time cost at most
0.22 dB each. The extracted devices are simulated finger by finger, with more gate
capacitance than the multi-finger schematic device; the schematic with M1 and M2 split
into single 3 um fingers gave 14.98 dB and -7.66 dB. The larger Ct put the input
resonance low. Lg was swept with Ls on the extracted core (sparam at tt: Lg 9.5 to
11 nH, Ls 0.45 to 0.65 nH); Lg = 9.5 nH with Ls unchanged gives 18.86 dB and -20.1 dB
at tt, 18.87, 17.10 and 17.73 dB at ss_hot, ss_cold and ff_cold with S11 at most
-16.0 dB, NF 2.07 dB (tt) and 2.88 dB (ss_hot), and mu 1.65.

Gain against supply
-------------------

The gain rises by 1.1 dB from 1.08 to 1.32 V at tt (testmode bench: 17.43, 18.07 and
18.55 dB). Operating points of the amplifier at tt show the cause: the bias reference's
current rises from 26.8 to 34.1 uA (MNB's drain follows VDD through the PMOS diode, and
its DIBL shifts the beta-multiplier's 75 to 93 mV across R), and M1's drain follows the
cascode gate at VDD (0.44 to 0.62 V against M3's 0.57 to 0.59 V). M1's current goes
from 2.62 to 3.71 mA. A cascode that held MNB's drain would need about 0.25 V more
headroom than ss_cold at 1.08 V leaves, so the reference is kept. The margin was checked
on the extracted core instead: the worst fall from typical is 1.76 dB at ss_cold (1.08 V,
-40 C), against 3 dB, and the worst rise 0.01 dB (sparam bench, Lg 9.5 nH).

Control logic too small for the stock grid
------------------------------------------

The first floorplan of ``lna_ctrl`` had a 55 um core (38 cells, 865 um2 after
synthesis). The kit's stock power grid stopped at PDN-0185: the 52.92 um left after
snapping was too narrow for its TopMetal2 straps (40 um of strap width from an offset of
13.6 um, as the tool reported it). The core is now 65 um square inside a 100 um outline,
the rings in the 17.5 um margin; the flow then routes with no violation (``flow`` bench).

Logic bench: unknowns counted on known outputs
----------------------------------------------

The first reset test counted every sample as unknown, with the outputs printing 0000.
Icarus 13.0 returns 1 from ``$isunknown`` on a concatenation of nets that are all known
(seen on a two-net case as well). The reset bench now tests the reduction XOR of the
outputs against ``1'bx``, which is x for any x or z bit; both clock cases then read
0 unknowns in about 1700 samples each.

Logic bench: a switch closing before its partner opens
------------------------------------------------------

The first break-before-make check took the switches' crossings in time order and
measured each gap from the last opening. A switch that closed a moment before the other
opened came first in that order and was never measured. Each closing now also looks
at the other switch's level at that instant, and fails if it is still closed. A
synthetic run with SW_REP closing on the edge that opens SW_DET covers it.

Logic bench: the pin passing through the detector's band
--------------------------------------------------------

TEST is classed by its current into the tester's 0.30 V force: open below 0.1 uA,
replica from 30 to 80 uA out of the pin, detector above 0.5 uA of either sign outside
that band. On the replica's rising edge the current passes the detector's band for a
fraction of a nanosecond, which the first pin check read as a direct change from
detector to replica. Spans of one state shorter than 1 ns are now taken as passages
between states.

The first bands put everything above 20 uA out of the pin down as the replica. The
model's detector output with VDET at 0.65 V sources 350 uA into the force, and detector
mode read as the replica. The replica now has a band of its own around I_core/60. The
real follower sources far less, inside that band (Test pin's follower inside the
replica band, below).

Model block runs fell to a zero-current bias
--------------------------------------------

The first block deck of the model bench held three copies of lna_core and lna_bias (for
the admittances, the DC sweep and the replica). At ss_cold its operating point failed
through gmin and source stepping, and ngspice's transient fallback left the copies'
references in their zero-current state: I_core read 10.7 uA. Each copy now has a deck of
its own, whose operating point converges directly, and the bench fails a run whose log
shows failed source stepping or no convergence rather than trusting the fallback.

Model terms lost in the compiled model
--------------------------------------

The first model read 0.14 to 0.32 dB below the transistors. A nodal analysis of the
model's own equations (``linear_gain`` in ``scripts/model_fit.py``) disagreed with the
compiled model by up to 0.14 dB, and varying one parameter at a time showed the cause:
terms written as ``c * ddt(V(s, VSS))`` beside other terms had no effect at all in the
compiled model (c_s and the body transcapacitance), while the same charge written as
``ddt(c * V(s, VSS))`` in a statement of its own did. Every charge term is now written so,
and a test compiles model/lna.va and compares its AC response with ``linear_gain``; it
fails with the old form. Comparing the two also showed the body transconductance with the
wrong sign in the model (i_D rose with the source voltage).

Model structure against the core's admittances
-----------------------------------------------

With those fixed, one transconductance (gm, G-S to D) and one body transconductance
left the source current's response to the gate short by 7 to 15 % of gm, and the small
G-D conductance (-15 to -29 uS) was dropped because it carried DC; the model read
0.44 dB low at ff_cold. The model now takes every entry of the core's 3 x 3 admittance
matrix: a source-charge term y_sg (S to ground, driven by the gate) and g_gd about the DC
voltage of the fit. Its gain is within 0.001 dB of the transistors' at the four corners
(model bench). The square of the drain current acts on a high-passed vgs, since I_core
across Ls's loss leaves vgs 1 to 4 mV off zero, which the square turned into a 0.1 dB
gain error.

Model IIP3 below the transistors'
---------------------------------

Open. The model's two-tone IIP3 at tt is 3.1 dBm against 7.35 dBm of the iip3 bench
(-35 dBm tones). A hand run of a copy of the iip3 deck with -25 dBm tones read 7.13 dBm
(IM3 at -64 dBc, well clear of the transient's accuracy) against the model's 2.7 dBm at
that power, so the difference is not a numerical floor. The cubic comes from a DC sweep of M1's gate with the source held
(g3/g1 = 2.05 /V^2, g2/g1 = 3.31 /V); a hand two-tone run of the core with the gate
driven and the source grounded gave 2.55 /V^2 and 3.45 /V, so the core's own
nonlinearity agrees with the sweep. Adding g2 moved the model from 0.8 to 3.1 dBm.
A sweep of gate and source together (a cubic in vgs and vsb with cross terms) moved it to
1.1 dBm and was not kept. Hand two-tone runs of the core (20 mV a tone at the gate,
tt) put its IM3 current at -62.3 dBc with source and drain held, -64.7 dBc with the tank
on the drain and -61.3 dBc with Ls on the source: neither termination alone gives the
8 dB less IM3 that the amplifier shows. What cancels part of the third order in the amplifier (the
output node, Rdq, the cascode, the impedances at 2f0) is not in the model. Without the
cascode knee of the next note the model's IIP3 was pessimistic by about 4 dB; with it the
figure moved to 6.2 dBm at tt, for a reason that does not show the gap mended (next
note).

Model without compression
-------------------------

The model's only nonlinearity was M1's square and cube from the gate sweep, whose cube
is expansive at M1's bias: its one-tone gain rose by 2.9 dB at 0 dBm and it had no 1 dB
compression point, where the transistor amplifier (tone records, tt, commit ceaee80)
falls by 0.69 dB at -10 dBm and 2.84 dB at -5 dBm (P1dB about -9.3 dBm).

Cause: RF_OUT swings about 0.85 V around VDD at -10 dBm, down into the cascode's knee.
A DC sweep of the extracted core's drain at M1's gate bias (tt) puts the drain current
at 0.97 of its bias value at V(D, S) = 0.6 V, 0.89 at 0.4 V, 0.82 at 0.3 V and 0.57 at
0.1 V: M2 leaves saturation below about 0.7 V, then M1's drain follows V(D) down. The
knee is soft, and nearly the same in ratio for gate voltages 50 mV either side of the bias.

Fix: the model's drain current (bias, gm, gmb, square and cube) is scaled by
``f(x) = x / (1 + |x|^n)^(1/n)``, x = V(D, S)/v_knee, taken relative to the bias point and less
its slope there, so that the small-signal equations stay as they were (g_ds carries the
output conductance). The model bench fits v_knee and n_knee from the same drain sweep
at the corner it judges (``knee.sp``); the ratio fits within 0.6 to 1.0 % of the bias
current rms. With ``signoff sim signoff/lna.toml model --corner C --samples 0``
(commit e203f1d):

=========  ===========  =======  ===========  ===============  ==========
corner     v_knee (mV)  n_knee   rms misfit   gain error (dB)  IIP3 (dBm)
=========  ===========  =======  ===========  ===============  ==========
tt         120.9        1.121    0.97 %       0.0001           6.2
ss_hot     120.1        1.141    0.92 %       0.0002           -0.4
ss_cold    86.9         1.344    0.61 %       0.0003           2.5
ff_cold    123.8        1.227    0.86 %       0.0009           5.7
=========  ===========  =======  ===========  ===============  ==========

Gain change from -30 dBm, model at its typical defaults (``make model-records``) against
the transistors:

=========  ===========  ============
Pin (dBm)  model (dB)   transistors
=========  ===========  ============
-20        +0.02        -0.05
-15        +0.04        -0.17
-10        -0.36        -0.69
-5         -3.35        -2.84
P1dB       -8.5 dBm     -9.3 dBm
=========  ===========  ============

The square and cube still expand the gain by up to 0.05 dB below -14 dBm, where the
transistors already compress by 0.1 to 0.2 dB.

The knee also moved the model's two-tone IIP3 at tt from 3.1 to 6.2 dBm (-35 dBm tones,
model bench) and, in the model records, to 5.7 dBm at -25 dBm tones against the
transistors' 7.13 dBm. The cause is the knee's curvature at the bias, which couples
the drain swing into the drain current's third order. That curvature comes from the
knee's shape as a whole: at tt it is about 4.5 times the curvature of the DC sweep
within 0.15 V of the bias, so this agreement does not show that the IIP3 gap is
mended. A hand run of the model records' two-tone deck with the knee's deviation from 1
scaled by 0.22, which gives the DC sweep's curvature at the bias, read 3.26 dBm at
-25 dBm tones (2.70 dBm without the knee, 5.75 dBm with it). So most of the knee's effect on IIP3 rests on a curvature
the DC sweep does not show near the bias. The one-knee shape cannot follow both the
soft triode region of M1 and the sharper bend near 0.7 V where M2 leaves saturation:
near the bias it falls 1.3 % by V(D, S) = 0.76 V, where the sweep falls 0.3 %. A knee
for each device would need three more parameters and was not tried.

The model's IIP3 at -40 to -31 dBm tones (records) sits 1 to 1.5 dB under its value at
-25 dBm, with IM3 near -90 dBc. There it may be limited by the transient's accuracy.

Test pin's follower inside the replica band
-------------------------------------------

The model drove TEST from VDET as an ideal buffer, so into the tester's 0.30 V force it
sourced about 340 uA in detector mode. The real follower (XMPF, XMFO of lna_det) sources
at most XMPF's bias: a block run of the extracted core with DET_EN on, RF_OUT held at its
bias and TEST forced at 0.30 V through lna_mux reads 33.1 uA at tt, 39.1 uA at ss_hot,
16.3 uA at ss_cold and 30.6 uA at ff_cold, flat within 2 % from 0 to 0.42 V on TEST at
tt. Three of the four corners fell inside the logic bench's replica band of 30 to
80 uA, and with that limit in the model the bench read the replica in all six
detector-mode checks (failures = 7 at tt).

Fix: the model limits the current it sources into TEST to i_fol with a smooth minimum
(it still sinks freely), and the model bench fits i_fol at each corner from the same
block run (``follower.sp``: 33.1 uA at tt, 16.3 uA at ss_cold). The logic bench runs the
model at its typical fit, where the follower gives 33 uA and the replica 54 uA, so the
replica band now starts at 44 uA. The logic bench then read failures = 0 of 132 checks,
and the break-before-make fault 19 failures (hand runs at tt).

Flow under a parallel make
--------------------------

The flow bench passed in the sign-off run but failed in the main job (``make typical``,
clean clone of commit 97c797f): the flow's own make stopped with "No rule to make target
2_1_floorplan.sdc". The main job starts its benches from ``make -j8``, and the jobserver
in MAKEFLAGS reached OpenROAD-flow-scripts' make through the bench, which then ran its
floorplan steps in parallel. ``flow/run.sh`` now drops MAKEFLAGS, MFLAGS and MAKELEVEL
before it calls the flow; ``make typical BENCHES="flow logic" TYPICAL_JOBS=2`` then gave
the sign-off run's slack and counts.

RF feeds through single cuts
----------------------------

The review of commit 36da568 read the drawn core and found M1's gate fed from the G pin
(TopMetal1 over Cext) through one TopVia1 and one cut of each of Via4 to Via1, and M2's
forty gates fed from CCG through single cuts and a 0.3 um Metal4 track of the channel
(review E1). Cause: each feed ended in one stack, and the C-only extraction joins a net
whatever its cuts, so nothing saw it. The rule script's resistor mesh
(``scripts/feed_resistance.py``, typical kit figures) read G 39.6 ohm (38.3 of it in the
cuts), S 1.05, D 0.33 and CG 60.9 ohm (16.3 in the Metal4 track) on the GDS of commit
3e101c7, and M1's DC path at 1.21 times the tech LEF's current density, on M2's 0.16 um
source strips at 6 mA. With 38 ohm between Lg and G the frequency-sweep record at tt
gave NF 4.23 dB against 2.07, gain 13.3 dB against 18.8 and S11 -12.4 dB
(``records/sweep.sp --at rfeed=38``, commit 12a72ba).

The first fix, arrays of cuts along both of M1's gate bars with Metal3 to Metal5 over
the upper one, added 55 fF at G (G-S 24, G-DM 12, G-VSS 17 fF of sidewall coupling at
0.24 um spacing) and took S11 at tt to -11.5 dB and the gain to 17.6 dB. Now G comes down
in one block of every level (8 x 4.4 um) under the middle of M1, below the tap rail where
there was nothing, and spreads both ways along a Metal2 strap over the lower gate bar
with two rows of Via1; the upper bar stays Metal1, joined to the lower at both sides. S
runs on Metal2 to Metal5 plates under Cext and straps over M1, and the replica's source
joins S's strap directly; M1's drain and M2's source strips are widened where the current
leaves them; CG runs on a TopMetal1 line from a stack at M2's end to CCG, now third in the
passives row. The mesh reads G 0.641, S 0.262, D 0.333 and CG 3.18 ohm, and M1's path
0.948 of the current limit (commit 39057f8). G misses the plan's 0.5 ohm target (the row
is 1 ohm): a strap over the upper gate bar would need Metal2 pads between DM's risers,
and those with a strap over them added 12 fF from G to DM, which the Miller effect
doubles; the feed's 0.641 ohm costs 0.045 dB of NF at tt (``doc/datasheet.rst``, Area). The feeds add about 12 fF at G, which moved
the worst in-band S11 at tt from -20.2 to -18.1 dB; Lg went from 9.5 to 9.3 nH (-19.2 dB
at tt, -15.6 dB at ss_hot; sparam at the four corners with 9.5, 9.3 and 9.2 nH).

The replica's own branch (RDM and RD) was left over the current limits here; it is fixed
since (Replica branch over the current limit, below).

Test pin leaking at fast and hot
--------------------------------

The review's whole run at ff, 1.08 V, 105 C (res and cap bcs) read 18.2 mV at TEST in
normal mode through the tester's 1 MOhm against the run's 10 mV (review E5): about 18 nA
through the two off transmission gates from VDET (about 0.7 V) and the replica's output.
Cause: an off gate with its whole source voltage across it leaks in subthreshold, and at
fast and hot that is tens of nA for 4 and 8 um devices. Fix: each path is a T-switch,
two gates in series with their middle node held at VSS while the switch is open, each
gate twice the old width so that the closed switch keeps its resistance. A block deck of
the mux alone (not kept) with VDET at 0.75 V and the replica's output at VDD read
50.2 mV across 1 MOhm with one gate and 0.70 mV with the T-switch at ff_hot_lv. The whole run at
ff_hot_lv (``signoff sim crossings/lna_crossings.toml whole --corner ff_hot_lv``, the
mux of commit 3dd10f0) read 0.65 mV in normal mode, mode_faults 0, and 41.1 nA into
the tester's 0.30 V after the exit (the 0.1 uA check). Into the forced 0.30 V the
pin-side gate now has the whole 0.30 V across it: the normal bench reads 41.2 nA at
ff_hot_lv against 9.2 nA with one gate, inside the 100 nA budget. A pin-side NMOS at
L = 0.26 um, tried to cut that, read 604 nA: at this kit's short length the threshold is
raised, so the longer device leaks more.

Core current over mismatch
--------------------------

Over 8 fixed-seed samples at tt the power reached 5.129 mW, +25 % of nominal (review E3).
After M3 became six fingers, the same samples still read the core current from -19.3 %
to +8.7 % (power up to 4.694 mW, power bench with the bias of commit 3e101c7). Cause: the
reference pair. The kit draws each instance's threshold offset as 3.9 mV um over the root
of its area, with a 2 nm length offset, and in a beta-multiplier the pair's offset lands
across R, which carried about 84 mV. A DC deck of lna_bias with M3 and M1 as finger
instances (300 draws a source, the others' mismatch off) gave the pair 9.4 % sigma of the
core current, the PMOS mirror 2.0 %, MPC 0.4 % and M3 2.8 %.

Fix (commit c77b377): the pair at L = 1 um with K = 16 (MNA 8/1 um, MNB 128/1 um, rsil of
682 squares) and PMOS units of one 4/1 um finger, at the same current. The budget is now
pair 1.0 %, PMOS 0.9 %, MPC 0.2 %, M3 2.8 %: 3.2 % in all, and the 8 samples read -5.8 %
to +1.7 % with power up to 4.353 mW. Three times L with W/L kept, as planned, did not
hold the inversion level in this kit: the 0.13 um device's threshold is raised at short
length, so a 0.39 um MNA sat at gm/Id 13.6 with NA at 0.39 V; at L = 1 um MNA runs at
gm/Id 11.3 against M1's 10.7. M1's gm now follows the 1 um MNA less closely over the
corners (gm1 R from tt: +10, -17, -11 % at ss_hot, ss_cold, ff_cold, against -6, -19,
+4 % before), and the gain spread is +0.9/-1.7 dB against tt.

Start-up leg left on with the longer pair
-----------------------------------------

With the pair at L = 0.39 to 1 um, NA sits at 0.38 to 0.46 V, and a 0.13 um MS1 could not
sink the start-up pull-up there: SU sat at 0.72 V (0.39 um pair) or 0.94 V (1 um pair) at
ss_cold, MS2 kept conducting and the feed fell 2 %. MS1 now has MNA's length, and SU is
7 to 11 mV at every corner. The held-at-zero release now settles to 98 % in 0.35, 0.39,
0.55 and 0.26 us at tt, ss_hot, ss_cold and ff_cold, against 0.42, 0.59, 0.99 and
0.30 us before: the larger reference leaves zero sooner (10 % at 0.10 us against 0.54 us
at ss_cold), and its rise from 10 % to 98 % takes 0.45 us in both. Without MS2 (the
planted fault bias_no_startup) it now also leaves zero on its own at tt and ss_hot; the
fault is caught at ss_cold and ff_cold, where the supply current stays at 0 mA.

Feed record broke the model bench
---------------------------------

The first way of pricing the G feed gave the top ``lna`` a parameter ``rg_feed`` (default
0) passed to Lg's inductor model as an added series resistance, and the frequency-sweep
record set it. The clean-clone CI run of commit c9e821a then failed the three model rows
at every corner, and with them the planted fault bias_feed_width, which is judged by the
model's gain: the model bench copies the top's passive instances into its block decks,
where ``rg_feed`` was undefined and ngspice stopped ("Undefined parameter [rg_feed]").
Cause: a parameter of the top read in a deck that only copies its lines; the benches that
``.include`` the top were unaffected. Fix (commit 321da5e): the top and the inductor model
are as before, and the record's deck adds ``rfeed`` to Lg's loss resistor with ``alter``
before its analyses; the record's figures are unchanged to the last digit.

Power-down bench lost its first pass
------------------------------------

The ``powerdown`` bench runs twice in one deck: a first pass with no tone finds where the
core current comes within 2 % of its final value after EN rises, and a second pass puts a
tone burst there. Its first version stopped after the second ``tran`` ("&wake_at: no such
variable", ngspice at tt): a vector made with ``let`` belongs to the plot of the analysis
before it, and the second analysis makes a new current plot. Fix: the burst's time goes
into a control variable (``set wake_ns``) and the timeline file is written before the
second pass. The same first run's post line then refused the 10 ns gain windows, which
hold 24.4 periods of 2.44 GHz; the bursts are now 25 periods (10.25 ns), and the timeline
gives the burst's length once, so that the post line adds it to each start instead of
reading a stop rounded to six digits.

lna_ctrl with EN: tests left behind
-----------------------------------

Adding EN (``reset_n = RST_N & EN``) broke the checks written for RST_N alone. The RTL
bench ``tests/cases/ctrl_tb.sv`` left EN unconnected, so on the gate netlist RST_N & z put
X on every flop's reset and 20 of its 30 checks failed; the netlist test expected every
flop's RESET_B on RST_N, which is now the output of an AND gate; and the break-before-make
fault patch no longer matched its context lines and applied only with fuzz 2. Fix (commit
723d34a): the bench drives EN and checks it (40 checks); the test asks for one reset net
driven by an AND of RST_N and EN; the patch was regenerated and applies with
``patch --fuzz=0``. The logic itself met every new check of the logic bench (209 checks,
77 of them with EN) the first time it ran.

Model wake-up (EN)
------------------

The model takes EN as a first-order lag of its bias state, fitted at each corner from a
block run of lna_bias and the extracted core stepping EN (model bench, commit 5f6ee52).
Two first cuts failed their checks. (1) gm's law against the drain current was first
taken as 2 g2 I / g1^2 from the cubic fitted over +-50 mV of the gate sweep; on an
exponential it gave 1.17 instead of 1 (the known-answer test), because higher orders
leak into g2 over that span. Fix: the slope of ln gm against ln I over +-10 mV, with gm by
central differences, exact for both laws; the corners give 0.64 to 0.67. (2) With EN = 0
the model still drew 0.6 uA: the DC offset of g_gd (-15 uS) across V(RF_OUT) rising to
VDD. Fix: g_gd scales with gm, as the gate-drain feedback that M1 drives through the
cascode; the model's off current is now 40 pA. The lag is fitted at the current's 63 %
point (tau_wake 0.175 us at tt, 0.309 us at ss_cold). The block's current starts late
(50 to 90 ns for the loop, then RG into CB + Ct) and finishes fast, so the lag's 2 %
point, 3.9 tau, comes about twice as late as the block's (0.68 us against 0.33 us at tt):
the model is conservative on wake-up.

Whole run with longer steps
---------------------------

The power-down cycle and EN falling in test mode add two off windows of 0.5 us and a
2 us wake-up to the whole run. To keep their cost down the first cut raised the
transient's step limit from 1 ns to 20 ns, since the tone is off there. In runs of that
uncommitted first cut (``signoff sim`` at one corner each) tt (913 s, 31 118 points) and
ss_hot passed, but at ff_cold it stopped at 4.20 us with
"Timestep too small ... trouble with node rst_n", on a falling clock edge; with a 5 ns
limit it stopped the same way at 3.48 us, and ss_cold at 20 ns did not finish in
signoff's 30 minutes. Cause: a clock edge through the kit flip-flops met after a long
step is cut down until the step is too small. Fix: the 1 ns limit is kept for the whole
run (commit cc10c99). ff_cold then passed in 947 s at 36 703 points, and ss_cold in
1765 s at 34 890 points with every mode check met, where the deck before this step took
1087 s at ss_cold on the same machine the same day. Runs of the same deck cut at each
window's end (ss_cold, ``rusage all``) put 63 s in the first off window and 506 s in the
2 us from EN rising to the wake burst's end (9524 points, four iterations a point): the
clock runs there, as the microcontroller restarts it before EN rises, and its edges
through the logic's kit cells cost about 110 points a period. Since 1765 s is too near
signoff's 30-minute time-out for a run under load, the whole bench has ``minutes = 60``
in both configurations.

Whole run's off current at fast and hot
---------------------------------------

The first ``make crossings`` with the power-down cycle in the whole run (commit 8b68f94)
missed ``whole_modes`` at ff, 1.08 V, 105 C with two faults: the supply current in the
two off windows read 4.03 and 4.04 uA against the 1 uA of the pd_current row. The
powerdown bench at the same crossing reads about 4.0 uA, which the crossings judge against
the plan's 10 uA budget for fast and hot (pd_current_hot); the whole run's post line knew
only the 1 uA of the locked corners. Cause: the limit of the check, not the circuit; the
kit's subthreshold leakage at ff and 105 C sets the off current there. Fix: the post line
takes ``--off-limit-fast-hot-ua 10``, applied at process ff from 105 C (read from
signoff's SIGNOFF_PROCESS and SIGNOFF_TEMP), and 1 uA everywhere else, the locked corners
included; the same post line read the run folder of that crossing again with no fault.

Unit tests before the model was compiled
----------------------------------------

The first clean-clone CI run of commit 5291d9f stopped in ``make test``: the logic bench's
test of logic that ignores EN runs the cosim bench around the model and failed with
"build/lna.osdi is missing", since on a clean clone only the ``signoff`` target built the
model and ``pytest`` runs before it. In the work tree the file was left from earlier
builds. Fix: ``pytest`` depends on ``build/lna.osdi`` in the Makefile.

Low-gain compression with a 40-finger cascode
---------------------------------------------

The gain step's first cut split the 40-finger cascode into 10 fingers always on, 30 on GH
and 30 steering fingers to VDD on GL, so that either mode runs 40 fingers as before
(commit c2c964c). On the schematic core (``signoff sim signoff/lna.toml compression
--schematic``, one run a corner) the gain of a -10 dBm tone in low gain fell 0.60 dB
under the small-signal gain at tt, 0.98 dB at ss_hot and 1.14 dB at ss_cold, against the
1 dB of compression_lo. The step, S11 and NF in low gain were met (12.09 to 12.39 dB,
-9.8 to -12.0 dB, 5.1 to 7.3 dB). Cause: at -10 dBm M1's gate swings about 0.33 V either
way and its current peaks pull DM down through the cascode's Vgs: at ss_hot DM fell to
0.18 V and M1's Vds to 0.17 V, its knee; the output swing, a quarter of high gain's, was
not the limit, and an ideal short in place of the steering gate's switch moved the figure
by 0.004 dB. Fix: a wider cascode at the same finger, 15 always on, 45 on GH and 45
steering (60 on in either mode, commit 0fcd6f6): 0.46, 0.62, 0.71 and 0.44 dB at tt,
ss_hot, ss_cold and ff_cold; 12/36/36 gave 0.92 dB at ss_cold. High gain keeps its figures
(tt: 18.26 dB and 2.03 dB NF, against 18.43 and 2.03 dB with the single 40-finger M2); the
low-gain match moves to -9.2 dB at ss_hot on the schematic; the drawn core, extracted with
Lg unchanged, reads -16.5 dB at tt (next note).

Drawn split cascode
-------------------

``layout/lna_core.py`` draws M2A, M2B and M2S (15/45/45 fingers of 3 um) in one row on
M1's drains. Two neighbouring fingers share a drain strip, so a pair may not mix M2S (drain
VDD) with M2A or M2B (drain D): a unit repeated as A B B B S S S pairs S with A at every
unit's end. The row is the mirrored unit A B B B S S S S S S B B B A seven times and the
half unit S S S B B B A at the left end, whose first S is alone on the end drain strip.
Two failures on the way:

- First LVS (``signoff run signoff/lna_core.toml --only drc,lvs``): "sg13_lv_nmos: 30 in
  the layout, 28 in the schematic", port VDD with 2 extra source/drain, DM unmatched. Cause:
  the end dummies shared the row's diffusion, gate on VSS and both strips on the strip they
  shared (VDD at the left, DM at the right); the kit's LVS drops a dummy only when all its
  terminals are on one net. Fix: each dummy a one-finger device of its own two poly pitches
  past the row's end, gate and strips on VSS, as the rows' dummies are. DRC and LVS then
  passed.
- First ``rf_drain_ohm`` of the split core, 0.451 ohm, low: a D strip between an M2A and an
  M2B finger is a terminal of both, and the union of the two devices' contacts held each of
  its contacts twice. The mini core of ``tests/test_feed_resistance.py`` (M2A and M2B on one
  D strip) read 26.5 ohm against the 35.0 of one cut of Via1 and Via2 and one contact. Fix:
  the union is merged; 0.469 ohm (the DM path's sources likewise, 0.579 to 0.588 ohm).

At tt with the drawn core extracted (``signoff sim signoff/lna.toml sparam noise --corner
tt``, Lg 9.3 nH as set for the single-cascode core): gain 18.60 dB, S11 -21.1 dB, low gain
6.82 dB with S11 -16.5 dB, gain step 11.77 dB, NF 2.07 dB, low-gain NF 6.45 dB; the core's
rows all met (``signoff sim signoff/lna_core.toml core rules --corner tt``): rf_drain 0.469,
rf_cascode_gate 4.53, rf_gain_high_gate 3.15, rf_gain_low_gate 5.17, rf_steer 0.533 ohm,
em_ratio 0.874 (DM, at an M1 drain strip's Metal1 next to M1's right end). The cell grew from
185.8 um x 73.4 um (13632 um2) to 223.8 um x 77.5 um (17333 um2): the cascode row runs 24 um
past M1, the feed columns of CG and GL and the drivers widen the rows, and the gate bars
and four tracks raise the channel.

Gain step in the whole run
--------------------------

The plan put the whole run's GAIN edge at the end of the run, after every existing check.
There the macro is off: EN has fallen in test mode and the last 0.5 us are the test-mode
off window, so bursts after that edge would read no gain, and waking the macro again costs
a 2 us clocked wake-up. Fix: GAIN falls in normal mode after the exit's gain window, with
bursts of 25 periods at the edge + 0.1 us and + 0.2 us, and stays low, so EN falls in test
mode in low gain (commit e2ba96e). At tt on the schematic (``signoff sim ... whole
--schematic``) the run took 39 741 time points and 551 s against 35 624 points and 489 s
before; the 219 ns added hold about 4 300 points, 3 100 of them in the two bursts and the
rest the clock's edges. Every figure before the edge came out the same to the printed
digit; the low-gain bursts read 5.900 and 5.900 dB against 18.213 dB.

The first gainstep deck turned each burst on 4 ns before its window: 13 417 points, 175 s
at tt on the schematic. In that run, windows starting 1 to 3 ns after the tone reached full
amplitude read the same gain within 0.001 dB, so the tone now reaches full amplitude 2 ns
before its window: 11 953 points, 146 s.

Model in low gain: decks without the GAIN port
----------------------------------------------

With GAIN added to ``lna_core`` and ``lna`` (commit c2c964c) the model bench's block and
amplifier decks, and the four record decks under ``records/``, still instantiated the
cells without it, and ngspice stopped on the port count. The bench's first fix also wrote
``{vdd}`` inside a Python f-string, which failed with "NameError: name 'vdd'". Fix
(commits 0124e41, ba0f5fa): every block deck ties GAIN high, the amplifier deck drives it
and solves again with GAIN low, ``records/tone.sp`` takes it as a parameter and the other
record decks tie it high.

The low-gain model (commit cdf9dbb) keeps M1's gm and gmb at S and lets the shares a_dc
(DC, I_D / I_S) and a_sig (Re gm_D / gm) reach D, the rest steered to VDD; every other
branch of the core is fitted again from a block run with GAIN low. ``signoff sim
signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold --schematic``: a_sig 0.255,
a_dc 0.249 at tt; low-gain gain 5.856, 6.882, 4.868, 4.175 dB against the transistors'
5.854, 6.877, 4.867, 4.174 dB (gain_lo_error_db at most 0.0052).

Model P1dB in low gain
----------------------

The first model in both gain modes (commit cdf9dbb) expanded in low gain where the
transistors compress: on the schematic core at tt its gain rose 0.37 dB at -10 dBm and
0.77 dB at -5 dBm against the transistors' -0.59 and -1.81 dB (P1dB +1.4 dBm against
about -8 dBm), and in high gain it was 1 to 2 dB optimistic. Cause: its only
large-signal terms were M1's cubic from a +-50 mV gate sweep, expansive at the bias, and
the knee at RF_OUT, which low gain barely reaches; it had no DM node. A hand run of
records/tone.sp at tt, -10 dBm, low gain, schematic, showed vgs linear (0.293 V,
-0.04 dB), DM swinging 0.30 V, the output voltage falling 0.10 dB and the input pin's
voltage rising 0.49 dB. A hand run with M1's cubic replaced by an EKV-like law over
-0.3 to +0.15 V still expanded (+0.26 dB at -10 dBm) and was not kept.

Fix (commits ab4c505, f4f2d55; next note): M1 under the cascode as a DM node with laws
of both devices, and M1's Cgd to DM. The records now follow the extracted core, as CI
does (``make model-p1db``, ``P1DB_CORE`` empty), with transistor points at all four
corners. ``python3 scripts/model_p1db.py --fits build/m2_model2 --points
build/records/p1db_points,build/records/p1db_points_ff,build/records/p1db_points_ff5``
(records/model_p1db*.csv, doc/plots/compression.png, commit 5ff8809): the model's gain
change reads 0.07 to 0.50 dB above every transistor point from -20 to -5 dBm in both
modes at the four corners; within 0.45 dB except ff_cold at -5 dBm in high gain (0.50 dB);
at -20 dBm already 0.07 to 0.22 dB, where the extracted transistors' tone gain sits under
their .ac gain (next note). The transistors' own P1dB, interpolated between their points,
is -8.9, -9.5, -7.7 and -8.2 dBm in high gain at tt, ss_hot, ss_cold and ff_cold; in low
gain no point reaches -1 dB by -5 dBm (-0.53 to -0.80 dB there). The model's P1dB is 0.9
to 2.5 dB higher in high gain, where its curve is flat near -1 dB, and -1.3 to -3.7 dBm
in low gain; the records give both. What is left is on the input side (next note). With tone points at 0 dBm as
well (``records/model_p1db.csv`` of commit 2c75412, fits from the sign-off run of
013c1b3), the transistors' low-gain P1dB reads -3.75, -4.54, -4.48 and -3.73 dBm, and the
model stays 0.23 to 0.77 dB above the points at 0 dBm.

Model large signal: the DM node
-------------------------------

``model/lna.va`` now carries M1's drain under the cascode as a node DM: M1's current
i1(vgs, vds1) leaves it, the cascode's current i2(V(DM)) arrives, c_dm holds it. M1's law
is an EKV-like charge with velocity saturation, DIBL as a gate shift and a knee that
moves out with the overdrive (8 parameters); the cascode's is the same charge against its
source. The model bench fits both at each corner from DC sweeps of the devices alone
(``devices.sp``: XM1 over gate and drain, XM2A and XM2B over their source with their
gates at CG's DC), and c_dm and c_gd1 from an .ac run of the signed-off core with DM
brought out (``dm.sp``). M1's current less its own first order about the bias adds to
the fitted linear branches, so the small-signal rows and the compiled-against-equations
check are unchanged: ``signoff sim signoff/lna.toml model --corner
tt,ss_hot,ss_cold,ff_cold -j 1`` (commit f4f2d55, build/m2_model2) met model, model_s11,
model_gain and model_gain_lo at every corner (gain error at most 0.001 dB, low-gain
error at most 0.0014 dB). The laws fit within 1.3 to 3.1 % rms of I + 0.3 mA; DM sits
at 0.41 to 0.67 V, c_dm 378 to 430 fF, c_gd1 92 to 94 fF.

Three failures on the way, at tt on the extracted core:

- The law alone fits the sweep as a whole but not its curvature at the bias: M1's cube
  there is 0.051 A/V^3 against the device's 0.125, and the core's (M1 under the
  cascode at DC) 0.031 against 0.073 of the core's gate sweep. The model's two-tone IIP3
  fell to 4.18 dBm. Fix: d_g2 and d_g3 on top of M1's law, within about +-0.1 V of the
  bias (a Gaussian window, so the large-signal law stands beyond it), fitted so that the
  core's square and cube from the laws equal those of the core's gate sweep
  (``local_terms``, as the cubic before): IIP3 4.62 dBm. Matching each device's own
  square and cube instead read 3.27 dBm and was not kept.
- The transistors' gain against the pin voltage compresses, but their output against the
  source EMF does not fall that far: at -5 dBm in low gain V(RF_OUT)/EMF moved +0.04 dB
  from -20 dBm and V(RF_IN)/EMF +0.48 dB (tone runs of the p1db points, tt). The model
  with the laws followed the output within 0.15 dB but held its input within 0.1 dB.
  M1's gate capacitance against vgs (160 fF off to 265 fF at +0.5 V, .ac runs of the
  device, a logistic fit within 0.4 %) moved the input by +0.05 to +0.11 dB and took the
  IIP3 to 0.4 dBm: not kept. Fix: M1's Cgd to DM (c_gd1, DM's transadmittance to G,
  94 fF at tt) carries DM's departure from its first-order swing back to G (a second
  node, DML, holds that first order). The model's low-gain gain now moves +0.01 dB at
  -10 dBm and -0.18 dB at -5 dBm against the transistors' -0.14 and -0.53, and its IIP3
  reads 6.65 dBm against 6.81 dBm of the iip3 bench (``signoff sim signoff/lna.toml iip3
  --corner tt``, build/m2_iip3_tt) and 5.58 dBm for the cubic model with the same fit.
- IIP3 against the transistors (two tones of -35 dBm; model: model bench, build/m2_model2;
  transistors: ``signoff sim signoff/lna.toml iip3``, build/m2_iip3_tt and
  build/m2_iip3_c; cubic model: the model of commit b0e9bb4 with the same fits, its g2
  and g3 from each corner's core gate sweep, hand runs of the bench's model deck):

  =========  ===========  ===========  ===========
  corner     transistors  DM model     cubic model
  =========  ===========  ===========  ===========
  tt         6.81         6.65         5.58
  ss_hot     0.25         4.14         4.33
  ss_cold    1.37         2.94         2.45
  ff_cold    5.34         10.13        8.66
  =========  ===========  ===========  ===========

  Nearer the transistors than the cubic model at tt and ss_hot, farther at ss_cold (by
  0.5 dB) and ff_cold (by 1.5 dB): open at those two corners. The IIP3 is a
  near-cancellation of several third-order paths (M1's cube, its square through DM and
  S, the knee at RF_OUT): single terms moved the tt figure by 2 to 10 dB either way in
  hand runs, so the model's IIP3 stays a weak figure; the bench's own rows do not judge it.
- The extracted transistors' -20 dBm tone gains sit under their own .ac gain, by 0.19 dB
  in high gain and 0.09 dB in low gain at tt, where the schematic read 0.03 and -0.01 dB.
  The records give each point against the .ac gain and against the -20 dBm point; the
  transistors' P1dB is read against the .ac gain, as the compression bench reads it.


Planted gain-step fault on the schematic alone
----------------------------------------------

The first clean-clone CI run with the gain step (commit 2519bae, 48.6 min) met every row
of both configurations but failed its faults check: "gain_steer_inverted: no item of
spec:gain_step went from pass to fail". Cause: the patch inverted the steering gate's
drive in ``design/lna_core.sp`` only, while every bench simulates the drawn core's
extraction, which the patch left as it was. Fix: the patch makes the same slip in the
drawing's net table (``layout/lna_core.py``: MGLN and MGLP on GB), so the copy's layout
still matches its schematic, and the fault's ``build`` draws the copy's GDS again. A
patched copy at tt (``signoff sim signoff/lna.toml sparam --corner tt``) read a gain step
of -3.25 dB (13.55 dB with GAIN high, 16.81 dB with GAIN low), and DRC and LVS of the
patched core passed.


Trapezoidal integration of the tone benches
-------------------------------------------

The clean-clone CI runs of the gain-step work took 48.6 and 53.4 min against the 25 min
the RF-protection work item holds CI to (review G3); testmode (17 runs) and whole (its
ss_cold run 1782 s, started 13 min in) were 150 of the 252 CPU-min. Most of a tone
bench's points are the tone's: gear at ``trtol=2`` takes about 44 points a period and still
damps the tone. Hand runs of the CI run's testmode deck of commit 013c1b3 at tt, with only
its option line changed:

  =====================  ======  =========  ==
  integration            points  gain (dB)  dV (mV)
  =====================  ======  =========  =========
  gear, trtol=1          13057   18.430     43.232
  gear, trtol=2 (was)    10424   18.319     42.705
  gear, trtol=4          8336    18.130     41.849
  gear, trtol=7          6917    17.885     40.819
  trapezoidal, trtol=7   4870    18.398     42.937
  =====================  ======  =========  =========

The trapezoidal rule does not damp a tone: at 19 points a period it reads nearer the
converged figure than gear at 44. Fix: the testmode, gainstep, powerdown and whole decks
run ``method=trap trtol=7``; compression and iip3 keep their 10 ps limit under the
trapezoidal rule (compression 3858 points against gear's 4986 at tt; iip3 6.66 dBm against
gear's 6.81 at 10 ps and 6.55 at 5 ps, where a 20 ps limit read 7.95). A known-answer test,
``tests/test_tone_integration.py``, runs each tone bench's own option and tran lines on a
series-resonant network like the input match and holds its gain within 0.002 dB of the
exact figure (gear at ``trtol=2`` read 0.027 dB low there). A looser ``trtol=14`` read that
network 0.0024 dB low but the testmode deck's gain 0.21 dB under ``trtol=7`` (hand run at tt
on the merged design of 4a2fd48): the amplifier is far more sensitive than the network, so
the test's bound is 0.002 dB, which trtol=7 (0.0008 dB) and the 10 ps limit (0.0019 dB)
meet and trtol=14 fails.

Two traps of the trapezoidal rule in the whole run, hand runs at tt: with the control
pins driven through 1 kOhm alone it rang on RST_N's few fF and stopped on a too small
step at 3.53 us; ngspice's damped variant (``xmu=0.45``) ran but read the gain 1.1 dB low.
Each control pin now carries a 0.5 pF wire load, as on the chip; the run then met every
check at tt with 17 553 points against 29 050 for gear on the same timeline. A 2 ns step
limit in place of 1 ns (under gear a 5 ns limit had stopped the run at ff_cold) met every
check at ss_hot, ss_cold and ff_cold with 15 122, 15 314 and 16 114 points, and the
figures of the 1 ns limit to within 0.001 dB of gain; ss_cold ran 10.8 min with seven other
runs sharing the machine.

The whole run's own timeline was cut as well: its four gain windows are 25 periods (10.25
ns) like the gain-step bursts, not 61; the detector's tone-on reading starts 40 ns after
the tone, not 50 (dV at about 93 % of its final value; its checks are dV over 20 mV and
the inferred gain within 3 dB, 0.28 dB at tt); the wake-up burst is at EN + 1 us, half
the wake row's limit, not at its limit, so the clock runs 1 us less. The post now reads
a gain window as its start and the bench's window length, since ngspice prints the ends
to six digits. The testmode bench's tone-on reading is 25 periods as well.

Replica branch over the current limit
-------------------------------------

The replica's own branch, RDM (MR's drain to MRC's source) and RD (MRC's drain to the PMOS
diode MRPD), ran on 0.3 um Metal4 tracks with one cut of Via2 and of Via3 at each riser,
and carries eight of M1's 60 fingers' current in replica mode: 0.8 mA at M1's 6.0 mA bound,
against 0.6 mA for the track and 0.4 mA a cut in the tech LEF (review G1). Nothing judged
it: em_ratio covers M1's path and the steering feed. The rule script now measures the
branch as three more paths of the resistor mesh (S's pin to MR's sources, RDM, RD) at the
current typed in as REP, and prints em_ratio_replica, a row of ``signoff/lna_core.toml``.
On the GDS before the fix it read 2.000 (the single Via2 and Via3 cuts at 0.8 mA; Metal3
and Metal4 1.333, MR's and MRC's 0.3 um Metal2 straps 0.98).

Fix: RDM and RD are 0.8 um Metal4 tracks (the channel's tracks keep 0.3 um between them,
so the cell is 1.0 um taller); the pins that carry the branch (MR's drain, MRC's source
and drain, both halves of MRPD's drain) have 0.8 um straps, 0.8 um Metal3 risers and 2 x 2
cuts of Via2 and of Via3. ``python3 scripts/layout_rules.py ... --current REP=0.8``:
em_ratio_replica 0.572 (MR's drain strip's Metal1), RDM's and RD's cuts 0.506, tracks and
risers 0.500; every rf_*_ohm and em_ratio as before (``signoff sim signoff/lna_core.toml
core rules --corner tt``, build/h_core). The replica's error at tt on the extracted core,
no mismatch, is -2.80 % with either GDS (hand run of the replica bench's deck); the
replica_mismatch samples move (-5.14 to -0.87 % against -4.26 to +3.18 %) because the
extraction numbers the devices anew and each seed lands on other devices.

Two failures on the way:

- "CG at x=82.335 meets RDM on Metal3": a 0.8 um riser centred on its slot came within
  0.05 um of the P row's riser in the next half slot. The wide risers sit 0.25 um right of
  their slot's centre.
- DRC V3.a (Via3 width) at RD's track: MRC's wide drain riser overlapped the P row's
  narrow riser on RD, and their two arrays of Via3 merged into cuts 0.3 um wide. A riser
  that overlaps one of its own net's at the track now shares that one's cuts.

Detector reference's settling in the whole run
----------------------------------------------

The review's whole run at ss, 1.32 V, -40 C (res and cap wcs) read the detector current
+9.9 % of its final value in the clock period before DET_EN + 250 ns, against the run's
10 % check, and +4.6 % at tt (review G4); the kick's charge, C VDD, was the suspect. It is
not the reference. A hand deck of the extracted core with its bias and DET_EN stepped
(supply current less D's, the period before DET_EN + 250 ns against 500 to 700 ns after)
read the reference itself -0.04 % at that crossing, -0.29 % at tt, -2.08 % at ss_cold,
-0.74 % at ss_hot and -0.07 % at ff_cold: the kick does not overshoot. The whole run's
check reads the macro's supply current less the core's, so it holds the control logic's
too, and the logic's 3-bit wait counter counts down through DET_EN's warm-up and then
stops. A hand deck of ``lna_ctrl`` alone with TEST_EN raised (clock at 32 MHz, the
bench's quiet points) read its supply current in the period before DET_EN + 250 ns
+3.35 uA over its settled value at that crossing (10.69 against 7.35 uA), +3.20 uA at tt
and +2.63 uA at ss_cold: +10.3 % of the reference's 32.4 uA and +5.1 % of its 63.1 uA,
the review's figures within half a percent, and +8.5 % of 30.9 uA at ss_cold, where the
reference's own -2.1 % leaves about +6.4 %. A kick that does not grow with the supply
would not move the logic's part.

Not fixed: ``design/lna_det.sp`` is unchanged. The figure is set by the logic's current
in the check's window; a fix reads the detector apart from the logic (the logic on a
supply source of its own in the whole bench) or keeps the logic's activity the same
through the warm-up. The crossing joins the crossings' whole runs with the check's figure
as a row of its own (``whole_detref``): ``make crossings`` at commit e0d5db3
(``doc/crossings.rst``) read +9.95 % there, mode_faults 0, and +2.09 % at ff_hot_lv.


RF input protection: Cext's drawing after the retune
----------------------------------------------------

With the kit's 2 kV pair at G, Cext shrank from 9.5 um to 7.4 um (135 to 82 fF). The first
drawing kept the PCell's origin and failed DRC (``signoff run signoff/lna_core.toml --only
drc,lvs,pex``) twice. M5.c1 (116 markers): the Via4 array under the whole island lands on
Cext's Metal5 bottom plate, S, and the smaller plate left its left columns without Metal5.
Fix: S keeps the Metal5 plate of the 9.5 um cap. TM1.a (2 markers): G's TopMetal1 strap
lands on the top plate's lower edge; with the smaller plate its right corner came 1.59 um
from the strap's end, under the 1.64 um width. Fix: the cap is placed by its top plate's
right and lower edges, read from the PCell, so the strap meets the plate as it did at any
size. DRC, LVS and extraction then passed, and the lna_core rows were met (``signoff sim
signoff/lna_core.toml core rules --corner tt``, build/h_core).

RF input protection: the match after the pair and the pad
---------------------------------------------------------

With both pairs placed and nothing retuned (Lg 9.3 nH, Cext 135 fF, 30 fF at RF_IN), the
band's worst S11 at tt read -14.8 dB, its minimum at 2.374 GHz (build/h_sp0). Cause: G's
pair adds about 52 fF to Ct, and the pin's 135 fF (pad with its ring and wiring, 80 fF,
and the primary pair) turns the source into Rs/(1 + jw C_pin Rs). Fix: Cext 82 fF, and Lg
raised by about Rs^2 C_pin; 9.55 nH left the minimum at 2.464 GHz (-18.6 dB), 9.7 nH puts
it at 2.446 GHz and the band's worst at -20.0 dB (hand runs, ``signoff sim signoff/lna.toml
sparam noise``, extracted core). CB stays at 4 pF. Re Zin sits at about 42 ohm at tt (Zin 42.6 + 1.3j ohm at
2.44 GHz); the pin's 135 fF cannot step it up to 50 ohm as an L section, which would need
about 0.56 pF.

RF input protection: the sizing script's pin and Lg's loss
----------------------------------------------------------

Review H5 asks that +100 fF at the pin raise Lg by 0.25 +- 0.03 nH and F by under 0.001.
With the pin as an admittance ahead of CB, Lg rises by 0.255 nH, and F by 0.0003 with
lossless inductors; with the script's Q = 10 inductors F rises by 0.012, of which 0.008 is
the added 0.25 nH's own series loss and most of the rest the same loss against the lower
source resistance past the pin. The tests hold the 0.001 bound for the pin's own share
(lossless inductors) and the Q = 10 rise at the scale of the added inductance's loss.

RF input protection: what the esd bench catches
-----------------------------------------------

Hand runs of the esd bench on copies of the design (``signoff sim signoff/lna.toml esd``):
with neither pair in the top, RF_IN's only DC path at +-1 mA is the simulator's gmin and
``esd_clamp_v`` reads 1.0e9 V at tt (the row fails, as it should). With the pair at G wired
as (VDD, G, VSS), its VDD diode forward biased by the 0.62 V from G to VDD, ``gate_shift_mv``
reads 2.0 mV at tt and 6.3 mV at ss_hot; wired as (G, VSS, VDD), 3.4 mV at tt. G's only DC
path is RG (about 11 kOhm), and a diode of area 35 passes about 0.2 uA at 0.6 V at tt, so
the 5 mV row catches such a slip at the hot corner but not at tt. The pair as drawn reads
under 0.002 mV at all four corners.


RF input protection records
---------------------------

- The first records configuration for the maximum-input and HBM runs included the kit's
  ``sg13g2_esd.lib`` and ``diodes.lib`` beside the IO library's netlist; ngspice warned
  of each ESD and antenna subcircuit defined twice and kept the first. Cause: the kit's
  diode corner library (``cornerDIO.lib``, in every run's header) already brings both.
  Fix: ``records/lna_records.toml`` includes the IO netlist alone, for the HBM record's
  supply clamp.
- The maximum-input post first required every step's read window to settle (M1's peaks
  within 2 % between the window's two halves) and failed in power-down at tt: 4.8 % at
  0 dBm, where the secondary pair at G forward-biases on the tone's peaks and its
  rectified current, 0.16 mA, moves G's DC through RG into CB + Ct with a 50-80 ns time
  constant against a step of 5.7 ns. Cause: the check judged steps above the level that
  sets the record, where G's DC drifts by design of the staircase. Fix: the steps about
  the maximum input must settle (0.2 % there in that run); the settling about each other
  criterion's level is recorded beside it.

HBM record: the supply clamp stalls the transient
-------------------------------------------------

The HBM command bench (``signoff sim records/lna_records.toml hbm --corner tt
--schematic``, the top with the kit's ``sg13g2_IOPadVdd`` between VDD and VSS, ``sub!``
tied to VSS, +2 kV into RF_IN against VSS) stopped at 0.19 ns: "timestep too small",
trouble at ``vvss#branch``; RF_IN had reached 2.8 V, VDD 1.0 V and G 2.0 V at 0.1 A.
Hand runs of the same deck: with the clamp's instance taken out it runs (to 1 ns); at a
tenth of the pulse it stops later, at 0.49 ns, at a node of the clamp's RC resistor string
(``xclamp.xrcres.conn_21_22``); gear with maxord 2 and looser reltol/abstol/vntol, trap,
and rshunt 1e9 each stop at 0.19 to 0.20 ns, and reltol 1e-2 crawls past it at steps too
short to finish 1 ns in 200 s. Cause, not yet found: it lies in the IO cell's clamp (its
rppd string on r3_cmc, or its HV devices) as VDD rises from zero; without the clamp the
deck runs to 1 ns. The clamp alone, with 7.5 pF across it (the macro's decoupling) and the
same 1.33 A pulse into its VDD, VSS grounded, did not reach 5 ns in 150 s. Open: the HBM
record (records/esd_hbm.csv) has not run, and the datasheet says so; the next step is the
clamp's RC resistor string and its inverter each alone under the same rise.

RF input protection: the model bench after the pair
---------------------------------------------------

With the pair in the top, the model bench stopped at its first deck ("unknown subckt ...
lna_esd"): it takes the top's text from design/lna.sp and the blocks from the cells its
bench lists. Fix: lna_esd among the model bench's cells. It then ran (``signoff sim
signoff/lna.toml model --corner tt``, build/h_model_tt): gain_error_db 0.34 dB (row at most
0.5) and gain_lo_error_db 0.84 dB, which misses model_gain_lo (at most 0.5); the same
bench before the pair read 0.0004 and 0.0014 dB. Cause: the behavioural model carries no
pin admittance and no pair at G, so its input match differs from the protected top's
(model S11 -15.3 dB against the transistors' -20.0 dB). Fix: the model takes each pair as
a capacitance in series with its loss from an .ac block run of lna_esd at the bias it
sees, and the pad's 80 fF as C_pin (RF input protection records, above); in the clean-clone
CI run of ef9b96a model_gain_lo reads at most 0.0009 dB and the model's gain at most 0.0016
dB from the transistors'.
