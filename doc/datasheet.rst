caddis-lna datasheet
====================

caddis-lna is a 2.44 GHz low-noise amplifier hard macro for a wireless microcontroller in
IHP SG13G2. It takes the antenna signal from a 50 ohm source and gives about 18.9 dB of
voltage gain at 2.1 dB noise figure (typical) into the next stage's input, on 4.1 mW from
one 1.08 to 1.32 V supply. The core is a cascode common-source stage with inductive
degeneration and a gate-source MIM capacitor Cext, sized by power-constrained
simultaneous noise and input matching, and biased by a constant-gm reference. A test mode
lets a production tester check the gain with one CW tone and a DC meter: a MOS squaring
detector or a replica of the bias current is switched to one pin. A small synchronous
block sequences the test mode; normal mode needs no clock.

Block diagram
-------------

::

   RF_IN --| CB |-- Lg --+------------ G  +---------------- lna_core ----------------+
   (50 ohm)  MIM   Q=10  |  RG (rhigh)    | M1 input, M2 cascode (gate at VDD, damped) |-- D --+-- RF_OUT
                         +----------------| Cext G-S (cmim), M3 mirror diode (1:20)    |       |  Ld || Rdq
                                          | M1 replica (1:60) for the test pin         |       +-- VDD
                S -- Ls Q=10 -- VSS       | lna_det: MIM tap > squaring pair > RC      |
                                          +----^ IB_CORE -------^ DET_EN ----- VDET ---+
                                               |                |               |
   CLK RST_N TEST_EN SEL > lna_ctrl > DET_EN, REP_EN, SW_DET, SW_REP            v
        (2-flop synchronisers, break-before-make)   lna_bias (constant gm)   lna_mux (2 TGs) -- TEST

The drawn core (``lna_core``: M1, M2, Cext, the M3 mirror, the bias replica and the
detector) is a hard layout. The inductors Lg, Ls and Ld are lumped Q = 10 models in every
simulation, because the kit has no inductor model; the integrator draws them (see Area).

Pins
----

=========  ==============  ==================================================================
Pin        Domain          Function
=========  ==============  ==================================================================
VDD, VSS   supply          1.08 to 1.32 V
RF_IN      RF input        50 ohm source, DC-blocked on chip by CB
RF_OUT     RF output       tank node, DC at VDD; AC-couple the next stage (150 fF assumed)
TEST       analog test     high impedance in normal mode; detector voltage (SEL = 0) or
                           replica current into a forced 0.30 V (SEL = 1) in test mode
TEST_EN    digital, 0/VDD  test mode; asynchronous to CLK
SEL        digital, 0/VDD  0 detector, 1 bias replica; asynchronous to CLK
CLK        digital         32 MHz system clock; needed only to enter and leave test mode
RST_N      digital         low: asynchronous reset to normal mode
=========  ==============  ==================================================================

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
Digital inputs                 0 and VDD, any edge rate the kit's cells take \-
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
analysis with a noiseless 50 ohm source resistor, F = 1 + onoise^2 / (4 k T0 R_s |H|^2)
at T0 = 290 K, because ngspice's devices are silent in a transient.

.. BEGIN GENERATED CHARACTERISTICS

.. END GENERATED CHARACTERISTICS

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
from -30 to -25 dBm a tone (IIP3 7.3 and 7.1 dBm) and steepen at -20 dBm. The model's IIP3
reads about 1.4 dB lower at -25 dBm a tone, and its agreement there rests on the shape of
its knee rather than on the measured curvature (``doc/design_notes.rst``, Model without
compression), so use the transistor figures for linearity.

.. image:: plots/detector.png
   :alt: detector step at TEST against tone power

The detector's step at TEST against the tone's available power at typical. The
transistor points follow the square law through the calibration point within 0.6 dB
from -40 to -20 dBm: 0.58 dB above it at -40 dBm, where the step is 5 mV, and 0.35 dB
under it at -20 dBm, where the detector starts to compress. The model's step stays 0.1
to 0.2 dB above the square law over the whole range, so it does not show that
compression.

Test mode and production test
-----------------------------

The tester knows the tone's available power and reads the DC at TEST twice, tone off and
tone on. The detector's step goes as the square of the tone at RF_OUT, so the gain follows
from the step with one calibration pair taken from the typical run:

    G_inf = G_tt + 10 log10(dV / dV_tt),  dV = V_on - V_off

The pair is in ``design/testmode_cal.json`` (generated by ``make calibrate``).

.. BEGIN GENERATED CALIBRATION

.. END GENERATED CALIBRATION

Procedure at one site:

1. Power the macro at 1.2 V, run CLK at 32 MHz and release RST_N. Connect a 2.44 GHz CW
   source of 50 ohm to RF_IN with its output off, and the voltmeter to TEST.
2. Raise TEST_EN with SEL low. The detector is powered at once and SW_DET closes 8 clock
   cycles (250 ns) after the synchronised edge. Wait 0.5 us in all, then read V_off
   (average over at least 30 ns; the detector's output filter has a 5 ns time constant).
3. Turn the tone on at -30 dBm available power. Wait 40 ns (eight filter time constants)
   and read V_on over at least 25 ns.
4. Compute dV and G_inf. At a die temperature T other than 27 C, multiply dV by
   T / 300.15 K first: the detector's slope goes as 1/T by design.
5. For the bias check, raise SEL with TEST_EN high. SW_DET opens at once and SW_REP closes
   2 cycles later. Force 0.30 V at TEST and read the current, which is the core current
   divided by 60.
6. Lower TEST_EN. Both switches open at once and the enables drop 2 cycles later; TEST
   returns to high impedance (under 0.1 uA into the forced 0.30 V).

Expected accuracy and the method's limits:

- At 27 C over tt, ss and ff at 1.08, 1.2 and 1.32 V the inferred gain is within
  0.63 dB of the simulated gain, against the specification's 1.5 dB; over 8 fixed-seed
  mismatch samples at tt within 0.29 dB (sign-off run named under Electrical
  characteristics). The crossings of the resistor and MIM corners against the MOS corners
  (``doc/crossings.rst``, commit ca15777) give at most 0.81 dB.
- The error holds the detector's slope spread and the change of the pin voltage with the
  input match, because the tester knows the available power and not V(RF_IN).
- The reading holds only near -30 dBm: the detector is a square law with its own
  compression (see the detector curve), and a tone 10 dB stronger moves the inferred gain
  by the amount listed under the records.
- Away from 27 C the 1/T correction needs the die temperature; the whole-circuit bench
  judges the corrected reading only within 3 dB at -40 and 105 C.
- The test reads the gain at one frequency. Noise figure, S11 and linearity are not
  tested by this method.
- The bias replica is one finger of M1's width ratio 1:60. Its ratio spread over 8
  mismatch samples was -5.6 % to +7.5 % with the core extracted (``doc/crossings.rst``),
  so the current reading screens gross bias faults only.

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

.. BEGIN GENERATED AREA

.. END GENERATED AREA

Behavioural model
-----------------

``model/lna.va`` is a Verilog-A model of the macro for system simulation, compiled by
OpenVAF (``make build/lna.osdi``) and loaded in ngspice with ``pre_osdi``. Its module is
``lna_model(VDD, VSS, RF_IN, RF_OUT, TEST, DET_EN, REP_EN, SW_DET, SW_REP)``: the
amplifier and the test pin, with the four controls of ``lna_ctrl`` as inputs, so that a
system bench runs the logic (as RTL) beside it. It holds the input network (CB, Lg and Ls
with their losses), M1 under the cascode as its port admittances with a square and cube
of the drain current, the tank (Ld, Rdq, the output capacitance), the noise currents of
the core and the resistors, the detector (its step against the output amplitude, its
offset, the RC filter), the mux's switch resistance and the bias replica current. Its
defaults are the typical fit. The ``model`` bench of the sign-off run fits every
parameter from block runs of the extracted core and its neighbours at each corner, never
from the amplifier's gain, and compares the model's gain at 2.44 GHz with the transistor
amplifier's ``.ac`` gain.

Its limits, from the comparisons below and in ``doc/design_notes.rst``: the IIP3 follows
the transistors only roughly (see the power curves); its noise figure reads about 0.1 dB
above the transistors' because the gate noise's correlation with the channel noise is
left out; the detector has no ceiling; the model draws no supply current for the bias
and detector; and in detector mode it drives TEST as an ideal follower, so into a low
forced voltage it sources about 340 uA where the real follower sources only its bias
(16 to 39 uA over the corners).

.. BEGIN GENERATED MODEL

.. END GENERATED MODEL

Records
-------

Transistor runs outside CI (``make records``), with the core extracted, at typical. They
are the points the model's curves are checked against in the plots above.

.. BEGIN GENERATED RECORDS

.. END GENERATED RECORDS
