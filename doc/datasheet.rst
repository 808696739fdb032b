caddis-lna datasheet
====================

caddis-lna is a 2.44 GHz low-noise amplifier hard macro for a wireless microcontroller in
IHP SG13G2. It takes the antenna signal from a 50 ohm source and gives about 19.0 dB of
voltage gain at 2.1 dB noise figure (typical) into the next stage's input, on 4.4 mW from
one 1.08 to 1.32 V supply. The core is a cascode common-source stage with inductive
degeneration and a gate-source MIM capacitor Cext, sized by power-constrained
simultaneous noise and input matching, and biased by a constant-gm reference. A test mode
lets a production tester check the gain with one CW tone and a DC meter: a MOS squaring
detector or a replica of the bias current is switched to one pin. A small synchronous
block sequences the test mode; normal mode needs no clock. A power-down pin EN turns the
whole macro off (about 0.4 uA at most with the clock stopped at the locked corners and
their resistor and MIM crossings, up to 4.6 uA at ff and 105 C; runs under Power-down),
and wakes it within about 0.6 us. A gain pin GAIN gives a low-gain mode about 12 dB down
for strong signals, with the same input match and bias.

Block diagram
-------------

::

   RF_IN --+--| CB |-- Lg --+--+--- G  +---------------- lna_core ----------------+
   (50 ohm)|    MIM   Q=10  |  |       | M1 input, cascode 15+45 to D, 45 to VDD    |-- D --+-- RF_OUT
    pad, lna_esd            |  lna_esd | (split by GAIN: steering in low gain)      |       |
    (2 kV pair to           | (second) | Cext G-S (cmim), M3 mirror diode (1:20)    |       |  Ld || Rdq
     VDD and VSS)           RG (rhigh) | M1 replica (1:60) for the test pin         |       +-- VDD
                            +----------| lna_det: MIM tap > squaring pair > RC      |
                S -- Ls Q=10 -- VSS    +----^ IB_CORE -------^ DET_EN ----- VDET ---+
                                            |                |               |
   CLK RST_N TEST_EN SEL > lna_ctrl > DET_EN, REP_EN, SW_DET, SW_REP         v
    EN > (reset) (2-flop synchronisers,         lna_bias (constant gm,   lna_mux (2 T-switches) -- TEST
                 break-before-make)              off while EN = 0) < EN

The drawn core (``lna_core``: M1, the split cascode and its gate drivers, Cext, the M3
mirror, the bias replica and the detector) is a hard layout. The inductors Lg, Ls and Ld are lumped Q = 10 models in every
simulation, because the kit has no inductor model; the integrator draws them (see Area).

Pins
----

=========  ==============  ==================================================================
Pin        Domain          Function
=========  ==============  ==================================================================
VDD, VSS   supply          1.08 to 1.32 V; the chip's pad ring supplies the supply clamp
                           between them (the macro has none)
RF_IN      RF input        50 ohm source, DC-blocked on chip by CB; protected by the macro:
                           the kit's 2 kV pair to VDD and VSS at the pin and a second at G
                           (see RF input protection)
RF_OUT     RF output       tank node, DC at VDD; AC-couple the next stage (150 fF assumed)
TEST       analog test     high impedance in normal mode; detector voltage (SEL = 0) or
                           replica current into a forced 0.30 V (SEL = 1) in test mode
TEST_EN    digital, 0/VDD  test mode; asynchronous to CLK
SEL        digital, 0/VDD  0 detector, 1 bias replica; asynchronous to CLK
CLK        digital         32 MHz system clock; needed only to enter and leave test mode
RST_N      digital         low: asynchronous reset to normal mode
EN         digital, 0/VDD  1: on. 0: power-down (bias reference, core, detector and replica
                           off, TEST high impedance, the logic held in reset); asynchronous,
                           needs no clock
GAIN       digital, 0/VDD  1: high gain (the specification's figures). 0: low gain, about
                           12 dB less, same match; asynchronous, needs no clock
=========  ==============  ==================================================================

Only RF_IN is protected inside the macro. RF_OUT, TEST and the digital pins are meant for
on-chip nets; where one reaches a pad, the chip's pad ring protects it.

Operating conditions
--------------------

=============================  ============================================  =========
Condition                      Range                                         Unit
=============================  ============================================  =========
Supply VDD                     1.08 to 1.32                                  V
Temperature                    -40 to 105                                    C
Source impedance at RF_IN      50                                            ohm
Load at RF_OUT                 150 fF (next stage, AC-coupled)               \-
Clock CLK                      32                                            MHz
Digital inputs                 0 and VDD                                     \-
Tester at TEST (detector)      voltmeter of at least 1 MOhm, at most 2 pF    \-
Tester at TEST (replica)       forces 0.30 V and reads the current           \-
=============================  ============================================  =========

Electrical characteristics
--------------------------

Least, typical and greatest over the four locked corners: tt (1.2 V, 27 C), ss_hot (ss,
1.08 V, 105 C, resistors and MIM at their worst-case corner), ss_cold (ss, 1.08 V,
-40 C, worst-case passives) and ff_cold (ff, 1.32 V, -40 C, best-case passives), unless a
row names fewer. Typical is tt. The source column says where each figure comes from:
*extracted* figures simulate the drawn core from its C-only extraction with the other
blocks from their netlists and the logic as kit-cell transistors; *model* figures come
from the Verilog-A model with its parameters fitted at that corner; *record* figures come
from the records outside CI listed below. Noise figures come from ngspice's ``.noise``
analysis with a noiseless 50 ohm source resistor, ``F = 1 + onoise^2 / (4 k T0 R_s |H|^2)``
at T0 = 290 K, because ngspice's devices are silent in a transient.

.. BEGIN GENERATED CHARACTERISTICS

.. Generated by scripts/datasheet.py; do not edit.

From the clean-clone CI run of commit ef9b96a (bash .ci/run with an empty HOME, 2026-12-25; SIGNOFF PASS for both configurations).

==================================================  ==============================================  =======  =======  ========  ====  =========
Parameter                                           Condition                                       Least    Typical  Greatest  Unit  Source
==================================================  ==============================================  =======  =======  ========  ====  =========
Voltage gain at 2.44 GHz, RF_OUT over RF_IN         .ac                                             17.32    18.98    19.65     dB    extracted
Noise figure at 2.44 GHz                            .noise                                          1.61     2.101    2.737     dB    extracted
S11, worst from 2.40 to 2.48 GHz                    .ac                                             -21.3    -20.02   -17.78    dB    extracted
Input third-order intercept                         two -35 dBm tones, 2.43 and 2.45 GHz            0.9812   8.873    8.873     dBm   extracted
Least Edwards-Sinsky mu, 0.1 to 10 GHz              .ac, two-port                                   1.573    1.646    1.646     \-    extracted
Gain of a -30 dBm tone, whole circuit               transient, logic as kit cells                   17.02    18.7     19.33     dB    extracted
Supply power, normal mode                           tt only, transient                              4.37     4.37     4.37      mW    extracted
Supply power, normal mode                           8 mismatch samples at tt                        4.157    \-       4.48      mW    extracted
Start-up, supply ramp to current within 2 %         1 us ramp                                       0.9868   1.013    1.036     us    extracted
Supply current after start-up                       \-                                              2.578    3.635    5.065     mA    extracted
Supply current, power-down                          EN = 0, clock stopped, transient                0.0007   0.0742   0.3978    uA    extracted
Wake-up, EN rising to gain within 0.5 dB            after 5.5 us off                                0.2822   0.3599   0.5821    us    extracted
Gain step, GAIN = 1 less GAIN = 0, at 2.44 GHz      .ac                                             11.21    11.54    11.82     dB    extracted
S11 in low gain, worst from 2.40 to 2.48 GHz        .ac, GAIN = 0                                   -16.83   -15.97   -14.99    dB    extracted
Noise figure in low gain at 2.44 GHz                .noise, GAIN = 0                                5.193    6.291    7.554     dB    extracted
Compression of a -10 dBm tone in low gain           transient, GAIN = 0                             -0.1312  0.0813   0.2777    dB    extracted
Least Edwards-Sinsky mu in low gain, 0.1 to 10 GHz  .ac, GAIN = 0                                   1.572    1.645    1.645     \-    extracted
Gain-mode change, to within 0.5 dB of final         -30 dBm bursts, both edges                      0.1      0.1      0.1       us    extracted
Test-mode gain error at a -30 dBm tone              27 C; tt, ss_hot, ff_cold at 1.08, 1.2, 1.32 V  0        0        0.6311    dB    extracted
Test-mode gain error at a -30 dBm tone              8 mismatch samples at tt                        0.0666   \-       0.4344    dB    extracted
Model gain against transistors at 2.44 GHz          model fitted at each corner                     0.0005   0.0009   0.0016    dB    model
Logic bench: failed checks                          RTL around the model                            0        0        0         \-    RTL
Reset test: unknown outputs after reset             kit-cell netlist                                0        0        0         \-    netlist
Routed logic: worst setup slack                     slow and fast, 5 % derate                       23.66    23.66    23.66     ns    routed
Routed logic: worst hold slack                      slow and fast, 5 % derate                       0.1158   0.1158   0.1158    ns    routed
Routed logic: detailed-route violations             \-                                              0        0        0         \-    routed
Gain at 2.44 GHz                                    model fitted at each corner                     17.32    18.98    19.65     dB    model
S11, worst in band                                  model fitted at each corner                     -21.41   -20.18   -17.61    dB    model
Noise figure at 2.44 GHz                            model fitted at each corner                     1.657    2.171    2.831     dB    model
IIP3                                                model fitted at each corner                     2.66     5.818    7.711     dBm   model
==================================================  ==============================================  =======  =======  ========  ====  =========

.. END GENERATED CHARACTERISTICS

Supply current and power
------------------------

The constant-gm reference holds M1's transconductance, not its current, against the rsil
resistor and the MOS corner, so the supply current spans more than 2:1 over the corners:
least at the slow corners, greatest at fast and cold with the best-case resistor. The
greatest figure below is the one to size the supply and its wiring for; the locked
power row holds the typical.

.. BEGIN GENERATED SUPPLY

.. Generated by scripts/datasheet.py; do not edit.

Normal mode after start-up (the startup bench's supply current, whole macro with its logic clocked): the locked corners from the clean-clone CI run of commit ef9b96a (bash .ci/run with an empty HOME, 2026-12-25; SIGNOFF PASS for both configurations); the crossings from ``make crossings`` at commit e0d5db3 (``doc/crossings.rst``). Greatest power first.

=============  =======  =======  ========  ============  ==========  ============
Corner         Process  VDD (V)  Temp (C)  Current (mA)  Power (mW)  Source
=============  =======  =======  ========  ============  ==========  ============
ff_hot_hv      ff       1.32     105       5.207         6.873       crossings
ff_cold        ff       1.32     -40       5.065         6.686       sign-off run
ff_cold_rb_cw  ff       1.32     -40       5.065         6.686       crossings
ff_cold_rw_cb  ff       1.32     -40       3.643         4.809       crossings
ff_hot_lv      ff       1.08     105       4.39          4.741       crossings
tt             tt       1.2      27        3.635         4.362       sign-off run
ss_hot_rb_cw   ss       1.08     105       3.746         4.046       crossings
ss_hot         ss       1.08     105       2.71          2.927       sign-off run
ss_hot_rw_cb   ss       1.08     105       2.71          2.927       crossings
ss_cold        ss       1.08     -40       2.578         2.785       sign-off run
ss_cold_lv     ss       1.08     -40       2.578         2.784       crossings
=============  =======  =======  ========  ============  ==========  ============

.. END GENERATED SUPPLY

Power-down
----------

EN = 0 clamps the constant-gm reference at zero current (NA at VSS, PB at VDD, so the
core feed MPC is off), pulls M3's diode node and through RG M1's gate to VSS, and holds
``lna_ctrl`` in reset, so the detector, the replica and both switches are off and TEST is
high impedance. RF_IN keeps its DC block. The reference's start-up leg is armed by EN: its
pull-up is sourced from EN and SU is held low while EN = 0, so the leg draws nothing while
off (armed against the clamps it would draw 0.2 to 0.65 mA) and re-arms on EN's rising
edge. EN's edges kick NA up and PB down through two 0.34 pF MIMs, and the static leg
finishes the start; the core's gate then settles through RG. The logic restarts from its
reset state when EN rises, as after RST_N; normal mode needs no clock, so EN may rise
with the clock stopped.

The off current is taken from a transient with the clock stopped, as the microcontroller
stops it in sleep. With the 32 MHz clock running into the held logic, each kit flip-flop
still draws current on its clock pin, and the macro then draws 5.6 to 13.5 uA at the
locked corners (table below). The figure grows at fast and hot, where the clock-stopped
current alone is 4.2 to 4.6 uA; no run has read it there with the clock running. It is
stated and not guaranteed against a limit. The wake-up time is from EN rising, after
5.5 us off with the supply up, to the core current (read across Ls's series loss) within
2 % of its final value; the ``powerdown`` bench then runs again with a -30 dBm burst from
that time and a burst 4.5 us later, and the row holds only where the first burst's gain
is within 0.5 dB of the last's.

.. BEGIN GENERATED POWERDOWN

.. Generated by scripts/datasheet.py; do not edit.

The ``powerdown`` bench at the locked corners, from the clean-clone CI run of commit ef9b96a (bash .ci/run with an empty HOME, 2026-12-25; SIGNOFF PASS for both configurations):

============================================  =======  =======  =======  =======
Figure                                        tt       ss_hot   ss_cold  ff_cold
============================================  =======  =======  =======  =======
Off current, clock stopped (uA)               0.0742   0.3978   0.0007   0.0265
Off current, 32 MHz clock running (uA)        8.31     6.536    5.612    13.54
Wake-up, EN to gain within 0.5 dB (us)        0.3599   0.4052   0.5821   0.2822
Gain at the wake-up point against final (dB)  -0.0556  -0.0666  -0.0677  -0.0496
Core current after wake-up (mA)               3.236    2.396    2.26     4.529
============================================  =======  =======  =======  =======

The same bench at the crossings, ``make crossings`` at commit e0d5db3 (``doc/crossings.rst``; pd_current_hot is judged against the plan's 10 uA budget at fast and hot):

==============  =============  ======
Row             Crossing       Value
==============  =============  ======
pd_current      ss_cold_lv     0.0007
pd_current      ss_hot_rb_cw   0.4007
pd_current      ss_hot_rw_cb   0.3957
pd_current      ff_cold_rb_cw  0.0265
pd_current      ff_cold_rw_cb  0.0265
pd_current_hot  ff_hot_lv      4.166
pd_current_hot  ff_hot_hv      4.636
wake            ss_cold_lv     0.5781
wake            ff_hot_lv      0.2107
wake            ff_hot_hv      0.1978
wake            ss_hot_rb_cw   0.2783
wake            ss_hot_rw_cb   0.3485
wake            ff_cold_rb_cw  0.3215
wake            ff_cold_rw_cb  0.4297
==============  =============  ======

.. END GENERATED POWERDOWN

.. image:: plots/wakeup.png
   :alt: core current against time after EN rises, at the four corners

The core current after EN rises at the four locked corners (the ``powerdown`` bench's
first pass, no tone, in the sign-off run named above). The reference leaves zero within
about 0.1 us of the edge; ss_cold, at the lowest current, is the slowest.

Gain step
---------

GAIN = 0 (VSS) selects low gain for strong signals; GAIN = 1 (VDD) is the specification's
high gain. The pin is asynchronous and needs no clock. The cascode is split into 105
fingers of one size: 15 always on the cascode gate, 45 on GH and 45 on GL. GAIN = 1 puts
GH at the cascode bias and GL at VSS, so 60 fingers carry M1's current to RF_OUT; GAIN =
0 puts GL at the bias and GH at VSS, so 45 of the 60 fingers on steer three quarters of
M1's signal current to VDD. M1's bias and the input match do not move, and the step is
the fingers' ratio, 20 log 4 = 12.0 dB at one gate, one source and nearby drains. GH and
GL are driven by inverters supplied from the cascode gate's filtered node, each line held
by its own 0.75 pF. In low gain the output swing is a quarter of high gain's, so the
compression of a -10 dBm tone is M1's own; the cascode runs 60 fingers in either mode so
that M1 stays out of its knee at that level. A switched rsil shunt across the load was
the alternative; it gave a step that moves with Rdq and the tank (10.1 to 10.7 dB on the
schematic) and a switch on RF_OUT, and was not taken.

.. BEGIN GENERATED GAINSTEP

.. Generated by scripts/datasheet.py; do not edit.

Both gain modes at the locked corners, core extracted, from the clean-clone CI run of commit ef9b96a (bash .ci/run with an empty HOME, 2026-12-25; SIGNOFF PASS for both configurations):

=====================================  ======  =======  =======  =======
Figure                                 tt      ss_hot   ss_cold  ff_cold
=====================================  ======  =======  =======  =======
Gain at 2.44 GHz, GAIN = 1 (dB)        18.98   19.65    17.32    17.59
Gain at 2.44 GHz, GAIN = 0 (dB)        7.442   8.445    5.872    5.771
Gain step (dB)                         11.54   11.21    11.45    11.82
S11, worst in band, GAIN = 1 (dB)      -20.02  -17.78   -18.19   -21.3
S11, worst in band, GAIN = 0 (dB)      -15.97  -14.99   -16.83   -16.25
NF, GAIN = 1 (dB)                      2.101   2.737    1.831    1.61
NF, GAIN = 0 (dB)                      6.291   7.554    6.079    5.193
Least mu, GAIN = 1                     1.646   1.573    1.637    1.607
Least mu, GAIN = 0                     1.645   1.572    1.637    1.606
Compression at -10 dBm, GAIN = 0 (dB)  0.0813  -0.0129  -0.1312  0.2777
Gain-mode change, worse edge (us)      0.1     0.1      0.1      0.1
=====================================  ======  =======  =======  =======

.. END GENERATED GAINSTEP

.. BEGIN GENERATED P1DB

.. Generated by scripts/datasheet.py; do not edit.

Input P1dB (dBm of available power) at 2.44 GHz, core extracted, from ``records/model_p1db.csv`` (made by scripts/model_p1db.py at commit 2c75412, 2026-12-25): the transistors' from their tone points, interpolated between the two named; the model's from its power sweep.

=======  ==========================  ===============  ========================  ===============
Corner   GAIN = 1, transistors       GAIN = 1, model  GAIN = 0, transistors     GAIN = 0, model
=======  ==========================  ===============  ========================  ===============
tt       -8.90 (between -10 and -5)  -7.27            -3.75 (between -5 and 0)  -2.16
ss_hot   -9.48 (between -10 and -5)  -8.56            -4.54 (between -5 and 0)  -3.73
ss_cold  -7.71 (between -10 and -5)  -6.12            -4.48 (between -5 and 0)  -3.62
ff_cold  -8.17 (between -10 and -5)  -5.64            -3.73 (between -5 and 0)  -1.34
=======  ==========================  ===============  ========================  ===============

.. END GENERATED P1DB

.. image:: plots/gainstep.png
   :alt: gain in both modes and the gain step against frequency at the four corners

Gain in both modes and the step against frequency at the four locked corners (the
``sparam`` bench in the sign-off run named above).

RF input protection
-------------------

RF_IN reaches a bond pad. The macro carries the kit's 2 kV diode pair twice: the primary at
the pin ahead of CB, and a secondary at G, which holds M1's gate during a pulse while G's
only DC path is RG. The pairs clamp to VDD and VSS; the chip's supply clamp between them
is the chip's own, not the macro's. Records outside CI (``make esd-records``).

.. BEGIN GENERATED PROTECTION

.. Generated by scripts/datasheet.py; do not edit.

The kit's 2 kV pair (``diodevdd_2kv`` and ``diodevss_2kv`` as ``lna_esd``) at RF_IN ahead of CB (primary) and at G (secondary), each as a capacitance in series with its loss at 2.44 GHz from an .ac run of ``lna_esd`` at the bias it sees (PAD at 0 V, and at G's bias), from ``records/esd_pairs.csv`` (made by scripts/esd_records.py pairs from runs at commit ef0c81a, 2026-12-25, from the model bench's fits (signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/records/esd_fits), core extracted). RF_IN's wire load C_pin is the kit's bondpad PCell with its ring (45 to 50 fF by magic's ihp-sg13g2 extraction figures; the kit's bondpad SPICE model is empty) and 30 fF of wiring, as ``design/lna.sp`` carries it.

=======  ==============  ===============  =========  ================  =================  ===========  ==========
Corner   primary C (fF)  primary r (ohm)  primary Q  secondary C (fF)  secondary r (ohm)  secondary Q  C_pin (fF)
=======  ==============  ===============  =========  ================  =================  ===========  ==========
tt       54.67           3.382            352.8      51.85             3.439              365.8        80
ss_hot   58.46           3.385            329.6      54.84             3.456              344.2        88
ss_cold  52.02           3.38             370.9      50.18             3.467              375          88
ff_cold  51.2            3.381            376.8      48.81             3.427              390          72
=======  ==============  ===============  =========  ================  =================  ===========  ==========

Maximum RF input (dBm of available power at 2.44 GHz, schematic core), from ``records/esd_maxin.csv`` (made by scripts/esd_records.py maxin from runs at commit 6ddbfb3, 2026-12-25): the lowest level at which M1's peak |V_GS| or |V_GD| reaches 1.65 V (the kit's process specification states the thin-oxide NMOS for V_GS up to 1.65 V, SG13G2_os_process_spec.pdf rev. 1.2, 2.1, and the kit characterises its LV cells at 1.65 V at most, sg13g2_stdcell_fast_1p65V_m40C.lib) or either pair's rectified DC current reaches 1 uA, with what sets it. Steps of 2 dB, each read over its last 8 periods; levels interpolated between steps.

=======  =====================  =====================  =====================
Corner   GAIN = 1               GAIN = 0               power-down (EN = 0)
=======  =====================  =====================  =====================
tt       -0.6 (1 uA rectified)  +0.3 (1 uA rectified)  -4.4 (1 uA rectified)
ss_hot   -0.9 (1 uA rectified)  -1.0 (1 uA rectified)  -6.3 (1 uA rectified)
ss_cold  -0.7 (M1's V_GS)       -0.2 (M1's V_GS)       -2.9 (1 uA rectified)
ff_cold  -0.5 (M1's V_GD)       +0.9 (1 uA rectified)  -3.3 (M1's V_GD)
=======  =====================  =====================  =====================

HBM estimate: not recorded. The 2 kV pulse into the whole top with the IO library's supply clamp stops with 'timestep too small' about 0.2 ns into the pulse; without the clamp the same deck runs to 1 ns (doc/design_notes.rst, 'HBM record: the supply clamp stalls the transient'). The macro holds no supply clamp; the chip supplies it.

.. END GENERATED PROTECTION

Typical curves
--------------

.. image:: plots/frequency.png
   :alt: gain, S11 and noise figure against frequency at the four corners

Gain, S11 and noise figure from 1.6 to 3.2 GHz at the four corners (``make records``,
frequency sweep of the transistor amplifier with the core extracted). The gain peaks near
2.38 GHz and falls by about 0.1 dB at 2.44 GHz; the de-Q resistor Rdq leaves the load
nearly resistive across the band.

.. image:: plots/power.png
   :alt: output tone and third-order products against input power

One tone and two tones against input power at typical: the model's curves
(``make model-records``) and transistor points with the core extracted (``make
records``). The transistor amplifier's input 1 dB compression point is about -9 dBm,
where RF_OUT swings about 0.85 V around VDD and the cascode leaves saturation; the model's
cascode knee gives -8.5 dBm. The transistors' third-order products follow the 3:1 slope
from -30 to -25 dBm a tone (IIP3 7.7 and 7.6 dBm) and steepen at -20 dBm. The model's IIP3
reads about 2 dB lower at -25 dBm a tone, and its agreement there rests on the shape of
its knee rather than on the measured curvature (``doc/design_notes.rst``, Model without
compression), so use the transistor figures for linearity.

.. image:: plots/compression.png
   :alt: gain against input power in high and low gain

Gain change from the .ac gain at 2.44 GHz against the tone's available power in both gain
modes at the four corners, the core extracted: the model with each corner's fit from the
``model`` bench of the sign-off run of commit 013c1b3 (``make model-p1db``) and transistor
points at -20, -10, -5 and 0 dBm (``records/tone.sp``). The model reads 0.07 to 0.50 dB
above every transistor point up to -5 dBm and 0.23 to 0.77 dB above them at 0 dBm
(``records/model_p1db_points.csv``). The table of input P1dB under Gain step gives the
transistors' own P1dB, interpolated between their points, beside the model's, which reads
0.8 to 2.5 dB higher; use the transistor figures for compression.

.. image:: plots/detector.png
   :alt: detector step at TEST against tone power

The detector's step at TEST against the tone's available power at typical. The
transistor points follow the square law through the calibration point within 0.5 dB
from -40 to -20 dBm: the inferred gain (table under Records) reads 0.45 dB above the
transistor gain at -40 dBm, where the step is 5 mV, and 0.35 dB under it at -20 dBm,
where the detector starts to compress. The model at its typical defaults reads its step
+0.16 dB from the transistor calibration at -30 dBm and stays within +0.15 to +0.27 dB
of that square law from -40 to -18 dBm, so it does not show that compression.

Test mode and production test
-----------------------------

The tester knows the tone's available power and reads the DC at TEST twice, tone off and
tone on. The detector's step goes as the square of the tone at RF_OUT, so the gain follows
from the step with one calibration pair taken from the typical run:

    G_inf = G_tt + 10 log10(dV / dV_tt),  dV = V_on - V_off

The pair is in ``design/testmode_cal.json`` (generated by ``make calibrate``).

.. BEGIN GENERATED CALIBRATION

.. Generated by scripts/datasheet.py; do not edit.

G_tt = 18.6974 dB and dV_tt = 44.77 mV, from the testmode bench, tt_temp_27_vdd_1.2, no mismatch, lna_core extracted from build/gds/lna_core.gds, commit 84e249a.

.. END GENERATED CALIBRATION

Procedure at one site:

1. Power the macro at 1.2 V, run CLK at 32 MHz and release RST_N. Connect a 2.44 GHz CW
   source of 50 ohm to RF_IN with its output off, and the voltmeter to TEST.
2. Raise TEST_EN with SEL low. The detector is powered at once and SW_DET closes 8 clock
   cycles (250 ns) after the synchronised edge. Wait 0.5 us in all, then read V_off
   (average over at least 30 ns; the detector's output at TEST settles with a time
   constant of about 14 ns with the tester's 2 pF, the model's R_out C_f fitted at
   typical).
3. Turn the tone on at -30 dBm available power. Wait 40 ns (about three time constants)
   and read V_on over at least 25 ns.
4. Compute dV and G_inf. At a die temperature T other than 27 C, multiply dV by
   T / 300.15 K first: the detector's slope goes as 1/T by design.
5. For the bias check, raise SEL with TEST_EN high. SW_DET opens at once and SW_REP closes
   2 cycles later. Force 0.30 V at TEST and read the current, which is the core current
   divided by 60. In this mode the supply draws a further eight sixtieths of the core
   current (about 0.42 mA at typical) for the replica's eight fingers.
6. Lower TEST_EN. Both switches open at once and the enables drop 2 cycles later; TEST
   returns to high impedance (under 0.1 uA into the forced 0.30 V).

In normal mode TEST is high impedance: each source reaches the pin through a T-switch,
two transmission gates whose middle node is held at VSS while open. At ff, 1.08 V,
105 C, where the leakage is greatest, the whole-circuit run read 0.65 mV at TEST through
the tester's 1 MOhm, and the normal-mode bench 41 nA into a forced 0.30 V (41 nA at
1.32 V); ``doc/crossings.rst``, commit e54d488.

Expected accuracy and the method's limits:

- At 27 C over tt, ss and ff at 1.08, 1.2 and 1.32 V the inferred gain is within
  0.56 dB of the simulated gain, against the specification's 1.5 dB; over 8 fixed-seed
  mismatch samples at tt within 0.29 dB (sign-off run named under Electrical
  characteristics). The crossings of the resistor and MIM corners against the MOS corners
  (``doc/crossings.rst``, commit e54d488) give at most 0.74 dB.
- The error holds the detector's slope spread and the change of the pin voltage with the
  input match, because the tester knows the available power and not V(RF_IN).
- The reading holds only near -30 dBm: the detector is a square law with its own
  compression (see the detector curve), and a tone 10 dB stronger moves the inferred gain
  by the amount listed under the records.
- Away from 27 C the 1/T correction needs the die temperature; the whole-circuit bench
  judges the corrected reading only within 3 dB at -40 and 105 C.
- The test reads the gain at one frequency. Noise figure, S11 and linearity are not
  tested by this method.
- The bias replica is eight fingers of M1 with a PMOS mirror that scales their current
  to I_core/60 at the tester's 0.30 V. With the core extracted it read -3.1 % to +2.7 %
  of I_core/60 at the crossings and -4.0 % to +3.4 % over 8 mismatch samples at tt
  (``doc/crossings.rst``, commit e54d488), against the plan's 10 %. It reads the bias,
  not the gain: a fault of the input match or the tank leaves it unchanged.

Control logic
-------------

``lna_ctrl`` (``rtl/lna_ctrl.sv``) passes TEST_EN and SEL through two-flop
synchronisers. Reset puts every output low (normal mode). On the synchronised rise of
TEST_EN it raises DET_EN, and REP_EN as well when SEL is high, and closes the selected
switch 8 cycles later. Any change of the synchronised TEST_EN or SEL opens both switches
at once, and the new switch closes 2 cycles later, so SW_DET and SW_REP are never high
together. When TEST_EN falls the switches open and the enables drop 2 cycles later.
Without a clock the macro stays in its reset or last state.

Area
----

.. image:: lna_core_layout.png
   :alt: layout of lna_core

The drawn core (``layout/lna_core.py``; plot by ``scripts/layout_png.py``), clean in the
kit's DRC and LVS in the sign-off run of ``signoff/lna_core.toml``.

**RF feeds.** The sign-off extraction is C-only, so the drawn wiring's series resistance is
not in any simulated figure. The rule script (``scripts/layout_rules.py`` with
``scripts/feed_resistance.py``) measures it from the GDS with a resistor mesh and the
kit's typical extraction figures, as rows of ``signoff/lna_core.toml``: G pin to M1's gate
contacts 0.641 ohm (at most 1), S pin to M1's source contacts 0.262 ohm (at most 0.5), D pin
to M2's drain contacts 0.333 ohm (at most 1), CCG's plate to M2's gate contacts 3.18 ohm
(at most 10), and the DC current density of M1's path at 0.948 of the tech LEF's limit
with 6.8 mA on S and 6.0 mA on DM and D (at most 1). At the kit's high-resistance figures
the G feed is about 1.05 ohm (the cuts' 0.26 ohm scaled by 20/9, the contacts' 0.20 by
20/15, the metal by the sheet ratios). Its cost, from the frequency-sweep record with the
resistance in series between Lg and G (``signoff sim records/lna_records.toml sweep
--corner tt,ss_hot --at rfeed=0,0.641,1.05`` at commit 321da5e): NF +0.045 dB at tt and
+0.053 dB at ss_hot for 0.641 ohm, +0.074 and +0.087 dB for 1.05 ohm; gain -0.14 and
-0.15 dB for 0.641 ohm, -0.22 and -0.24 dB for 1.05 ohm; the band's worst S11 improves by
0.4 to 0.9 dB. Before the feeds were repaired
(one cut a level, 39.6 ohm by the same mesh) the record at tt gave NF 4.23 dB, gain
13.3 dB and S11 -12.4 dB with 38 ohm (commit 12a72ba).

.. BEGIN GENERATED AREA

.. Generated by scripts/datasheet.py; do not edit.

The drawn core is 223.8 um x 78.5 um (17557 um2), from ``build/gds/lna_core.gds`` as ``layout/lna_core.py`` draws it. The rest of the macro is not drawn; an estimate:

==================================  ==========  =======================================
Part                                Area (um2)  Basis
==================================  ==========  =======================================
lna_core (drawn)                    17557       layout
lna_ctrl cells                      875         yosys, kit Liberty, before placement
CB and decoupling MIMs              7704        design/lna.sp
Lg 9.3 nH                           103041      5.5 turns, 271 um outer, 25 um keep-out
Ld 9 nH                             100489      5.5 turns, 267 um outer, 25 um keep-out
Ls 0.45 nH                          27556       1.5 turns, 116 um outer, 25 um keep-out
Total, before bias, mux and wiring  257221      estimate
==================================  ==========  =======================================

The whole macro comes to about 0.30 mm2 with 15 % for the bias reference, the mux and wiring, set by the three inductors. Their size assumes square spirals of 10 um TopMetal2 at 3 um spacing (modified Wheeler expression); a drawn inductor with its Q of 10 must be checked by the integrator.

.. END GENERATED AREA

Behavioural model
-----------------

``model/lna.va`` is a Verilog-A model of the macro for system simulation, compiled by
OpenVAF (``make build/lna.osdi``) and loaded in ngspice with ``pre_osdi``. Its module is
``lna_model(VDD, VSS, RF_IN, RF_OUT, TEST, DET_EN, REP_EN, SW_DET, SW_REP, EN, GAIN)``:
the amplifier and the test pin, with the four controls of ``lna_ctrl``, EN and GAIN as
inputs, so that a system bench runs the logic (as RTL) beside it. It holds the input
network (CB, Lg and Ls with their losses), M1 under the cascode as its port admittances,
with M1's drain under the cascode as a node (M1's and the cascode's large-signal laws,
DM's capacitance) and the share of M1's current that low gain steers to VDD, the tank (Ld, Rdq, the output capacitance), the noise currents of
the core and the resistors, the detector (its step against the output amplitude, its
offset, the RC filter), the mux's switch resistance and the bias replica current. Its
defaults are the typical fit. The ``model`` bench of the sign-off run fits every
parameter from block runs of the extracted core and its neighbours at each corner, never
from the amplifier's gain, and compares the model's gain at 2.44 GHz with the transistor
amplifier's ``.ac`` gain.

Its limits, from the comparisons below and in ``doc/design_notes.rst``: the IIP3 follows
the transistors only roughly (see the power curves); its noise figure reads about 0.1 dB
above the transistors' because the gate noise's correlation with the channel noise is
left out; the detector has no ceiling; and the model draws no supply current for the
bias and detector. In detector mode it drives TEST through the mux's resistance and
sources at most the follower's bias current, fitted at each corner (16 to 39 uA).

.. BEGIN GENERATED MODEL

.. Generated by scripts/datasheet.py; do not edit.

Fitted at each corner by the ``model`` bench in the clean-clone CI run of commit ef9b96a (bash .ci/run with an empty HOME, 2026-12-25; SIGNOFF PASS for both configurations):

===================================  ======  ======  =======  =======
Parameter                            tt      ss_hot  ss_cold  ff_cold
===================================  ======  ======  =======  =======
I_core (mA)                          3.236   2.396   2.26     4.529
gm (mS)                              31.69   22.89   26.85    43.57
Ct (fF)                              321.2   316.5   330.8    327.4
Rdq (ohm)                            99.17   140.3   89.56    67.86
C_out (fF)                           284     294.2   288.7    274.4
k_det (1/V)                          6.815   5.248   10       8.534
V_off (V)                            0.701   0.7403  0.695    0.6551
I_rep (uA)                           52.27   37.68   36.07    75.37
I_fol (uA)                           33.14   39.14   16.3     30.64
tau_wake (us)                        0.1729  0.2063  0.3053   0.1316
n_gm, d ln gm / d ln I               0.6706  0.6693  0.645    0.6441
model Gain at 2.44 GHz (dB)          18.98   19.65   17.32    17.59
model S11, worst in band (dB)        -20.18  -17.61  -18.05   -21.41
model Noise figure at 2.44 GHz (dB)  2.171   2.831   1.91     1.657
model IIP3 (dBm)                     5.818   3.954   2.66     7.711
error against transistors (dB)       0.0009  0.0016  0.0008   0.0005
===================================  ======  ======  =======  =======

.. END GENERATED MODEL

Records
-------

Transistor runs outside CI (``make records``), with the core extracted, at typical. They
are the points the model's curves are checked against in the plots above.

.. BEGIN GENERATED RECORDS

.. Generated by scripts/datasheet.py; do not edit.

One tone at 2.44 GHz, transistors with the core extracted, tt (signoff sim records/lna_records.toml tone --corner tt --samples 0 --at emf=0.02,0.0632456,0.112468,0.2,0.355656 -j 8 --out build/records/tone at commit 8e90042, 2026-12-25, 5.7 min):

=====================  =========
Available power (dBm)  Gain (dB)
=====================  =========
-30.0                  18.724
-20.0                  18.676
-15.0                  18.567
-10.0                  18.069
-5.0                   16.004
=====================  =========

Input 1 dB compression point: -9.2 dBm.

Two tones at 2.43 and 2.45 GHz, same netlist, tt (signoff sim records/lna_records.toml twotone --corner tt --samples 0 --at emf=0.02,0.0355656,0.0632456 -j 8 --out build/records/twotone at commit 8e90042, 2026-12-25, 3.1 min):

==================  =================  =========  =========  ==========
Power a tone (dBm)  Fundamental (dBV)  IM3 (dBV)  IM3 (dBc)  IIP3 (dBm)
==================  =================  =========  =========  ==========
-30.0               -22.07             -97.41     -75.33     7.67
-25.0               -17.08             -82.23     -65.15     7.58
-20.0               -12.13             -59.23     -47.10     3.55
==================  =================  =========  =========  ==========

Detector step against tone power, test mode, tt (signoff sim records/lna_records.toml detector --corner tt --samples 0 --at emf=0.00632456,0.0112468,0.0355656,0.0632456 -j 8 --out build/records/detector at commit 8e90042, 2026-12-25, 3.7 min). The inferred gain is G_tt + 10 log10(dV/dV_tt) less the tone's power above the calibration's -30 dBm:

=====================  =======  =========  ==================
Available power (dBm)  dV (mV)  Gain (dB)  Inferred gain (dB)
=====================  =======  =========  ==================
-40.0                  4.820    18.619     19.067
-35.0                  14.077   18.612     18.722
-25.0                  135.342  18.631     18.551
-20.0                  402.953  18.639     18.289
=====================  =======  =========  ==================

The model at its typical defaults (make model-records (model/lna.va at its typical defaults) at commit 646ec24):

- gain at 2.44 GHz 18.86 dB, S11 worst 2.40-2.48 GHz -20.30 dB, NF at 2.44 GHz 2.17 dB
- P1dB (input) -8.5 dBm
- IM3 slope 2.92 dB/dB from -40 to -31 dBm; IIP3 4.7 dBm at -40 dBm a tone
- detector: TEST step 44.84 mV at -30 dBm against 43.24 mV of the transistor calibration (design/testmode_cal.json), +0.16 dB; from -40 to -18 dBm the step stays within +0.15 to +0.27 dB of that point's square law

.. END GENERATED RECORDS
