# caddis-lna

caddis-lna is a 2.44 GHz low-noise amplifier hard macro for a wireless microcontroller
in IHP SG13G2 (sg13_lv MOS, rsil and rhigh resistors, cap_cmim capacitors), for 1.08 to
1.32 V and -40 to 105 C. The core is a cascode common-source stage with inductive
degeneration, sized by power-constrained simultaneous noise and input matching with a
gate-source MIM capacitor Cext. A constant-gm reference biases it. For production test a
MOS squaring detector and a bias replica can be routed to one pin, so that a tester can
check the gain with one CW tone and a DC meter. A small synchronous block sequences the
test mode. A power-down pin EN turns the whole macro off (the reference, the core, the
detector and the replica; the logic held in reset) and wakes it within about 0.6 us; the
off current with the clock stopped and the wake-up time are rows of the sign-off at every
locked corner, and the off current at fast and hot is stated under Power-down. A gain pin
GAIN selects low gain for strong signals: the cascode is split, and in low gain three
quarters of M1's signal current is steered to VDD, a step of about 12 dB with M1's bias and
the input match unchanged; the step, the low-gain match, noise, stability and compression,
and the time a gain change takes are rows at every corner.

The core (M1, the split cascode and its gate drivers, Cext, the M3 mirror, the bias
replica and the detector) is drawn by
`layout/lna_core.py`, clean in the kit's DRC and LVS, and every bench simulates its
C-only extraction. Since that extraction sees no wiring resistance, the project's rule
script measures the drawn RF feeds from the GDS with a resistor mesh (G, S, D, the three
cascode gate lines and the steering feed to VDD, and the current density of M1's DC path
and of the steering feed) as rows of the core's sign-off. The corners are closed on the extracted core. A Verilog-A model
(`model/lna.va`, compiled by OpenVAF) takes its parameters from block runs at each
corner and follows the transistors' gain; the control logic has its own self-checking
bench around that model, a reset test on its kit-cell netlist, and a run through the
kit's stock OpenROAD flow. The datasheet is [doc/datasheet.rst](doc/datasheet.rst);
`signoff/pending` lists every item still open.

![lna_core layout](doc/lna_core_layout.png)

The drawn core is 223.8 um x 78.5 um (`lna_core.area_um2` = 17557); the inductors Lg,
Ls and Ld, the DC block, the ESD pairs, the bias reference, the mux and the logic lie
outside it.

## Block diagram

```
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
```

## Pins

| Pin | Domain | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; the chip's pad ring supplies the supply clamp between them |
| RF_IN | RF input | 50 ohm source, DC-blocked on chip by CB; protected in the macro by the kit's 2 kV pair at the pin and a second at G (`design/lna_esd.sp`); the other pins are for on-chip nets, and the pad ring protects any that reaches a pad |
| RF_OUT | RF output | load node, DC at VDD; the next stage AC-couples (benches load it with 150 fF) |
| TEST | analog test | high impedance in normal mode; detector voltage (SEL = 0) or replica current into a forced 0.30 V (SEL = 1) in test mode |
| TEST_EN | digital, 0/VDD | test mode; asynchronous to CLK |
| SEL | digital, 0/VDD | 0 detector, 1 bias replica; asynchronous to CLK |
| CLK | digital | 32 MHz system clock; normal mode needs no clock |
| RST_N | digital | low: asynchronous reset to normal mode |
| EN | digital, 0/VDD | 1: on. 0: power-down (bias reference, core, detector and replica off, TEST high impedance, the logic held in reset); asynchronous, needs no clock |
| GAIN | digital, 0/VDD | 1: high gain, the specification's rows. 0: low gain, about 12 dB less, for strong signals; asynchronous, needs no clock |

## Results

Worst figures over the locked corners tt, ss_hot, ss_cold and ff_cold unless a row names
fewer; the test-mode row is at 27 C and 1.08, 1.2 and 1.32 V. Noise comes from `.noise`.
The table is `spec/table.md` of the whole sign-off run of commit ef9b96a (`bash .ci/run`
in a clean clone with an empty HOME, 2026-12-25), copied as signoff wrote it. In every run
lna_core is its C-only extraction from the drawn layout; lna_bias, lna_mux, lna_esd and the
logic are simulated from their netlists, which is why signoff's status column reads "met on
the schematic". The model rows are the Verilog-A model's, fitted at each corner; the logic
and flow rows come from the RTL, the kit-cell netlist and the routed block. The same run
gave SIGNOFF PASS for `signoff/lna_core.toml` (DRC, LVS, the core's gain row, the
layout-rule rows and the RF-feed rows below, with its layout fault caught) and SIGNOFF
PASS for `signoff/lna.toml`, with its five planted faults caught (bias start-up leg, bias
feed width, break-before-make, the start-up leg left armed while powered down, and the
steering fingers' gate drive inverted).

Against the run of commit 013c1b3 this step adds RF input protection: the kit's 2 kV
diode pair (`design/lna_esd.sp`) at RF_IN ahead of CB and a second at G, the bond pad's
capacitance at RF_IN (80 fF with its ring and wiring), Lg 9.3 to 9.7 nH and Cext 135 to
82 fF (drawn), and the rows `esd_clamp` (the pin at most 0.94 V beyond a rail at +-1 mA)
and `gate_shift` (G's bias moved at most 0.0013 mV by the secondary). High gain is now
17.32 to 19.65 dB (was 16.99 to 19.41), S11 -17.8 dB worst (was -18.3), NF 2.74 dB worst
(was 2.70); IIP3 0.98 dBm worst, at ss_hot (was 0.25). The tone benches now integrate by
the trapezoidal rule, which does not damp the tone as gear did: the whole run's gain at
tt reads 18.70 dB against 18.98 dB from `.ac` (18.32 against 18.60 before), and the
test-mode figures rest on a calibration pair remade for it (`make calibrate` at 84e249a).
The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain at 2.44 GHz, output over input pin, 150 fF load, extracted core | at least 12 | 17.321 | dB | ss_cold | 17.321 | 19.652 | met on the schematic |
| Voltage gain at 2.44 GHz at typical | at least 12 | 18.979 | dB | tt | 18.979 | 18.979 | met on the schematic |
| Voltage gain at 2.44 GHz, slow hot corner | at least 12 | 19.652 | dB | ss_hot | 19.652 | 19.652 | met on the schematic |
| Voltage gain at 2.44 GHz, slow cold corner | at least 12 | 17.321 | dB | ss_cold | 17.321 | 17.321 | met on the schematic |
| Voltage gain at 2.44 GHz, fast cold corner | at least 12 | 17.59 | dB | ff_cold | 17.59 | 17.59 | met on the schematic |
| Noise figure at 2.44 GHz from .noise, 50 ohm source, extracted core | at most 4.5 | 2.7367 | dB | ss_hot | 1.6101 | 2.7367 | met on the schematic |
| Worst S11 from 2.40 to 2.48 GHz, extracted core | at most -8 | -17.776 | dB | ss_hot | -21.304 | -17.776 | met on the schematic |
| IIP3 from two -35 dBm tones at 2.43 and 2.45 GHz | at least -15 | 0.9812 | dBm | ss_hot | 0.9812 | 8.8726 | met on the schematic |
| Test mode: gain inferred from the detector at a -30 dBm tone, against simulated gain | at most 1.5 | 0.6311 | dB | ff_cold temp=27 vdd=1.08 | 0 | 0.6311 | met on the schematic |
| Test-mode gain error over fixed-seed mismatch samples at typical | at most 1.5 | 0.4344 | dB | tt sample 5 | 0.0666 | 0.4344 | met on the schematic |
| Normal-mode supply power, from a transient | at most 5.3 | 4.3702 | mW | tt | 4.3702 | 4.3702 | met on the schematic |
| Normal-mode supply power over fixed-seed mismatch samples at typical | at most 5.3 | 4.4803 | mW | tt sample 1 | 4.1566 | 4.4803 | met on the schematic |
| Bias start-up: supply ramp to supply current settled within 2 percent | at most 10 | 1.036 | us | ss_cold | 0.9868 | 1.036 | met on the schematic |
| Supply current after start-up: the reference left its zero-current state | at least 1 | 2.5783 | mA | ss_cold | 2.5783 | 5.0651 | met on the schematic |
| Least Edwards-Sinsky mu of the amplifier two-port from 0.1 to 10 GHz | at least 1 | 1.5735 |  | ss_hot | 1.5735 | 1.6464 | met on the schematic |
| Whole circuit with its logic, transient: gain of a -30 dBm tone at 2.44 GHz | at least 12 | 18.701 | dB | tt | 18.701 | 18.701 | met on the schematic |
| Whole circuit with its logic, transient: gain at every corner | at least 12 | 17.018 | dB | ss_cold | 17.018 | 19.327 | met on the schematic |
| Whole circuit: mode checks that failed (reset, normal, detector, bias replica) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Behavioural model against transistors: gain at 2.44 GHz | at most 0.5 | 0.0016 | dB | ss_hot | 0.0005 | 0.0016 | met on the schematic |
| Self-checking bench of the test-mode logic: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed logic: worst setup slack at slow and fast corners | at least 0 | 23.656 | ns | tt | 23.656 | 23.656 | met |
| Routed logic: worst hold slack at slow and fast corners | at least 0 | 0.1158 | ns | tt | 0.1158 | 0.1158 | met |
| Routed logic: detailed-route violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stretch: noise figure at typical | at most 3 | 2.1014 | dB | tt | 2.1014 | 2.1014 | met on the schematic (stretch) |
| Stretch: worst S11 from 2.40 to 2.48 GHz at every corner | at most -10 | -17.776 | dB | ss_hot | -21.304 | -17.776 | met on the schematic (stretch) |
| Core current, read across Ls's series loss, over fixed-seed mismatch samples at typical against the typical run without mismatch; the plan's row (target +-7 %, review E3 and F4) | at least -10, at most 10 | -5.5063 | % | tt sample 5 | -5.5063 | 2.5427 | met on the schematic |
| Normal-mode supply power over fixed-seed mismatch samples at typical, within the plan's +3 sigma budget of 4.8 mW (review R8) | at most 4.8 | 4.4803 | mW | tt sample 1 | 4.1566 | 4.4803 | met on the schematic |
| RF_IN beyond the nearer rail with +1 mA and -1 mA forced into it, macro powered, EN = 1, GAIN = 1, at DC: the kit's 2 kV pair at the pin conducts before CB and M1 see the pulse (the worse of V(RF_IN) - VDD and VSS - V(RF_IN)) | at most 1.2 | 0.93969 | V | ss_cold | 0.76557 | 0.93969 | met on the schematic |
| \|V(G) - V(IB_CORE)\| at DC, powered, no forced current: the secondary pair at G leaks into RG, and one wired the wrong way would move M1's bias off its mirror | at most 5 | 0.0012803 | mV | ff_cold | 0.00011639 | 0.0012803 | met on the schematic |
| Bias replica current into the tester's 0.30 V against I_M1/60 over fixed-seed mismatch samples at typical; the limit is the plan's replica accuracy | at least -10, at most 10 | -6.3998 | % | tt sample 8 | -6.3998 | -0.040757 | met on the schematic |
| Behavioural model: worst S11 from 2.40 to 2.48 GHz, parameters from the block runs of the corner | at most -8 | -17.612 | dB | ss_hot | -21.412 | -17.612 | met on the schematic |
| Behavioural model: voltage gain at 2.44 GHz, parameters from the block runs of the corner | at least 12 | 17.32 | dB | ss_cold | 17.32 | 19.651 | met on the schematic |
| Behavioural model in low gain (GAIN at VSS) against the transistors' low-gain .ac gain at 2.44 GHz, parameters from the block runs of the corner with GAIN high and low | at most 0.5 | 0.0009 | dB | ss_cold | 0 | 0.0009 | met on the schematic |
| Supply current with EN = 0 and the clock stopped, averaged over 2 us of a transient | at most 1 | 0.3978 | uA | ss_hot | 0.0007 | 0.3978 | met on the schematic |
| Wake-up after 5.5 us off: EN rising to the core current within 2 % of final, where a -30 dBm burst holds the gain within 0.5 dB of the final burst's | at most 2 | 0.5821 | us | ss_cold | 0.2822 | 0.5821 | met on the schematic |
| Gain step, GAIN falling and rising: the time after the worse edge from which every -30 dBm burst's gain is within 0.5 dB of the burst's 1 us after the edge (bursts at + 0.1 and + 0.2 us; one still out at + 0.2 us reads as 1 us) | at most 0.2 | 0.1 | us | tt | 0.1 | 0.1 | met on the schematic |
| High-gain minus low-gain voltage gain at 2.44 GHz (.ac) | at least 10, at most 14 | 11.207 | dB | ss_hot | 11.207 | 11.82 | met on the schematic |
| Worst S11 from 2.40 to 2.48 GHz in low gain | at most -8 | -14.987 | dB | ss_hot | -16.828 | -14.987 | met on the schematic |
| Noise figure at 2.44 GHz in low gain, from .noise | at most 10 | 7.5536 | dB | ss_hot | 5.1932 | 7.5536 | met on the schematic |
| Least Edwards-Sinsky mu from 0.1 to 10 GHz in low gain, as the specification's stability row asks of high gain | at least 1 | 1.5717 |  | ss_hot | 1.5717 | 1.6453 | met on the schematic |
| Low gain: small-signal gain at 2.44 GHz less the gain of a -10 dBm tone (an input P1dB of at least -10 dBm) | at most 1 | 0.2777 | dB | ff_cold | -0.1312 | 0.2777 | met on the schematic |

The RF-feed rows of `signoff/lna_core.toml` in the same run (the rule script's resistor
mesh on the GDS with the kit's typical extraction figures; the current density at 6.8 mA
on S, 6.0 mA on M1 to the cascode and D, which bound the greatest supply current over the
corners and the crossings of e0d5db3 (5.21 mA at ff, 1.32 V, 105 C), 4.5 mA, three
quarters of that, on the steering feed from VDD to M2S, which carries it in low gain, and
0.8 mA, 8/60 of the 6.0 mA, on the replica's own branch in replica mode; worst 0.874 on
DM, 0.572 on the replica branch):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drawn series resistance from the G pin (TopMetal1) to M1's gate contacts, typical kit figures | at most 1 | 0.641 | ohm | tt | 0.641 | 0.641 | met |
| Drawn series resistance from the S pin (Cext's bottom plate) to M1's source contacts, typical kit figures | at most 0.5 | 0.262 | ohm | tt | 0.262 | 0.262 | met |
| Drawn series resistance from the D pin (Metal3) to M2A's and M2B's drain contacts, typical kit figures | at most 1 | 0.469 | ohm | tt | 0.469 | 0.469 | met |
| Drawn series resistance from CCG's top plate to M2A's gate contacts, typical kit figures | at most 10 | 4.531 | ohm | tt | 4.531 | 4.531 | met |
| Drawn series resistance from CGH's top plate to M2B's gate contacts (GH), typical kit figures | at most 10 | 3.151 | ohm | tt | 3.151 | 3.151 | met |
| Drawn series resistance from CGL's top plate to M2S's gate contacts (GL), typical kit figures | at most 10 | 5.179 | ohm | tt | 5.179 | 5.179 | met |
| Drawn series resistance from the VDD pin (TopMetal2) to M2S's drain contacts, the steering feed, typical kit figures | at most 1 | 0.533 | ohm | tt | 0.533 | 0.533 | met |
| Worst DC current density of M1's path (S, M1 to the cascode, D) and the steering feed (VDD to M2S) over the tech LEF's limit: wire cross-sections and cuts | at most 1 | 0.874 |  | tt | 0.874 | 0.874 | met |
| Worst DC current density of the replica's own branch in replica mode (S to MR's sources, RDM from MRC to MR, RD from the PMOS diode to MRC) over the tech LEF's limit: wire cross-sections and cuts | at most 1 | 0.572 |  | tt | 0.572 | 0.572 | met |

The goals that hold every corner within 3 dB of typical gave `gain_rise_db` = 0.674 and
`gain_fall_db` = 1.6575 in the same run. The whole-circuit transient gain at tt (18.701 dB)
reads 0.28 dB under the small-signal gain (18.979 dB), the tone's own compression and the
integration's error together (`doc/design_notes.rst`, Trapezoidal integration of the tone
benches). The two-tone products at tt followed the 3:1 slope from -35 to -25 dBm a tone in
the records of commit 8e90042, before the gain step and the protection (datasheet; `make
records` was not run again for these steps), so the tt IIP3 was a figure of the circuit
and not of the simulator's floor; the IIP3 row is set by ss_hot.

### Power-down

EN = 0 clamps the bias reference at zero current, pulls M1's gate to VSS and holds the
logic in reset; EN = 1 restarts the reference from that state with an EN-edge kick. The
`powerdown` bench in the same sign-off run (ef9b96a), EN low for 5.5 us with the supply
up, then high:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Off current, clock stopped (uA; row at most 1) | 0.0742 | 0.398 | 0.0007 | 0.0265 |
| Off current, 32 MHz clock running into the held logic (uA; stated, not gated) | 8.31 | 6.54 | 5.61 | 13.54 |
| Wake-up, EN rising to gain within 0.5 dB (us; row at most 2) | 0.360 | 0.405 | 0.582 | 0.282 |

The clock-running figures read 2 to 10 % over those of 013c1b3 (7.94, 6.33, 5.56 and
12.27 uA): the bench now integrates by the trapezoidal rule and its control pins carry
0.5 pF each, and this figure, an average over clock edges, moved with them; it gates
nothing. At the crossings (`make crossings` at commit e0d5db3, after the gain step and
before the protection, `doc/crossings.rst`) the off current was 0.0007 to 0.401 uA at the
slow corners and ff at -40 C, and 4.17 and 4.64 uA at ff, 105 C and 1.08 and 1.32 V,
against the plan's 10 uA budget there; the wake-up 0.198 to 0.578 us. The clock-running
figure grows at fast and hot, as it holds that current too; no run has read it there. The
whole run's power-down cycle in normal mode (clock stopped while off, tone off) read 0.013
to 0.409 uA while off and the gain within 0.008 dB of the first window's 1 us after EN
rose; EN falling in test mode, with SW_REP closed and the tester's force on, opened both
switches and left 0.046 to 0.439 uA (same run, all four corners, every mode check met).
The wake-up curve is in the datasheet (`doc/plots/wakeup.png`).

### Gain step

GAIN = 0 steers 45 of the 60 cascode fingers that are on to VDD, so a quarter of M1's
signal current reaches the load; M1's bias and the input match stay. The benches of the
same sign-off run (ef9b96a) in both modes, core extracted (`sparam`, `noise`, `stability`,
`compression` and `gainstep`):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Gain at 2.44 GHz, GAIN = 1 (dB) | 18.98 | 19.65 | 17.32 | 17.59 |
| Gain at 2.44 GHz, GAIN = 0 (dB) | 7.442 | 8.445 | 5.872 | 5.771 |
| Gain step (dB) | 11.54 | 11.21 | 11.45 | 11.82 |
| S11, worst in band, GAIN = 1 (dB) | -20.02 | -17.78 | -18.19 | -21.3 |
| S11, worst in band, GAIN = 0 (dB) | -15.97 | -14.99 | -16.83 | -16.25 |
| NF, GAIN = 1 (dB) | 2.101 | 2.737 | 1.831 | 1.61 |
| NF, GAIN = 0 (dB) | 6.291 | 7.554 | 6.079 | 5.193 |
| Least mu, GAIN = 1 | 1.646 | 1.573 | 1.637 | 1.607 |
| Least mu, GAIN = 0 | 1.645 | 1.572 | 1.637 | 1.606 |
| Compression at -10 dBm, GAIN = 0 (dB) | 0.0813 | -0.0129 | -0.1312 | 0.2777 |
| Gain-mode change, worse edge (us) | 0.1 | 0.1 | 0.1 | 0.1 |

The step is 11.21 to 11.82 dB at 2.44 GHz, under the 12.04 dB of the fingers' ratio: the
extracted core's gain in low gain reads about 1 dB over the schematic's, and the step
falls across the band (`doc/plots/gainstep.png`, from the same run). A gain change is
complete by the first burst, 0.1 us after either edge, at every corner (the bench's bursts
are 0.1 us apart, so it cannot resolve a faster change). Input P1dB from the P1DB record (`records/model_p1db.csv`,
`make model-p1db`, transistor tone points with the extracted core against the model's
power sweep at each corner's fit, commit 2c75412, before the RF input protection and not
run again since): the transistors' input P1dB, interpolated
between their tone points, is -8.90, -9.48, -7.71 and -8.17 dBm in high gain and -3.75,
-4.54, -4.48 and -3.73 dBm in low gain at tt, ss_hot, ss_cold and ff_cold; the model's
reads 0.8 to 2.5 dB higher (-7.27 to -5.64 dBm and -3.73 to -1.34 dBm), since its gain
stays 0.07 to 0.77 dB above the transistor points from -20 to 0 dBm. Low gain moves the
P1dB up by 3.2 to 5.2 dB, not by the step: M1's own compression stays. The low-gain compression row holds the
transistors' gain of a -10 dBm tone within 0.28 dB of their small-signal gain at every
corner (the 40-finger cascode of the first cut missed it on the schematic at ss_cold,
`doc/design_notes.rst`). The whole run keeps one GAIN edge with two bursts in its mode
checks (low gain 11.03 to 11.70 dB under high 0.2 us after the edge over the four
corners, the two bursts within 0.006 dB).

## Model, logic bench and flow

The `model` bench fits `model/lna.va` at each corner from block runs of the extracted
core, lna_bias, lna_mux and the passives of `design/lna.sp` (port admittances, noise
currents, a drain sweep for the cascode knee, the detector's step and the replica
current), never from the amplifier's gain, and compares the model's gain at 2.44 GHz with
the transistor amplifier's `.ac` gain. The `logic` bench runs lna_ctrl's RTL in Icarus
through ngspice's d_cosim around that model, with the tester holding TEST at 0.30 V and
reading its current, and checks every mode change, short input pulse, reset and
break-before-make gap against the sequence, EN falling in each mode, EN pulses shorter
than a clock period and EN rising with TEST_EN already high (the model's bias current
follows EN); the same bench synthesises lna_ctrl and runs the reset test on the kit's
Verilog cell models, reset by RST_N and by EN, each with the clock stopped and running. The
`flow` bench runs lna_ctrl through OpenROAD-flow-scripts (ihp-sg13g2, slow and fast
Liberty, 5 % derate) and reads the routed block's slack and the router's count. The flow
synthesises with its own Yosys script, so the routed block (60 cells after repair) is not
the 39-cell netlist that the analog benches simulate; both come from `rtl/lna_ctrl.sv`.

![lna_ctrl layout](doc/lna_ctrl_layout.png)

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, OpenVAF, Yosys
(with read_slang), Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with
the kit's PCells, Python 3 with numpy, scipy, pytest, matplotlib and the klayout module,
and the sign-off command `signoff`. The flow's SDC sources signoff's own
`/opt/signoff/sdc.tcl` for port budgets that follow the clock tree.
`signoff run signoff/lna.toml` judges every locked row of the specification at every
corner, and `signoff run signoff/lna_core.toml` the drawn core (DRC, LVS, extraction,
its gain and the project's layout rules); the last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list `signoff/pending`.

## Commands

Main job: every bench once at the typical corner (tt, 1.2 V, 27 C, no mismatch), side by
side with a run folder each under `build/typical/`, then the table of the figures they
printed, the model, logic and flow benches included. It runs up to eight benches at once
unless `TYPICAL_JOBS` says otherwise, and exits non-zero when any run fails:

    make typical
    make typical TYPICAL_JOBS=2

On a clean clone of commit 23060b0 with an empty HOME, `make typical` ran its 16 benches
in 4.9 minutes of wall time (16 CPU-minutes), each exiting 0 with its figures printed.

Tests: the unit tests of the sizing, the measurement code, the layout rules, the logic,
the model's fits and the flow's report reader, then the sign-off runs of
`signoff/lna_core.toml` and `signoff/lna.toml`, side by side (about 25 minutes on 8 cores in
the run of ef9b96a):

    make test

Other targets: `make sizing` prints the device sizes with the equations they come from
(from a short kit sweep), `make calibrate` remakes the test-mode calibration pair
`design/testmode_cal.json` from the typical testmode run with the windows of the testmode
bench's post line in `signoff/lna.toml`, and the core current's nominal
`design/core_nominal.json` from the typical power run (`make calibrate-core` remakes that
one alone; the nominal names the files it rests on, and the `core_current_mismatch` row
fails for want of a value once one of them has changed), and `make build/lna_ctrl.sp`
synthesises the control logic to kit cells.

`make crossings` runs each block's shortest bench outside CI at the crossings of the
specification's ranges (`crossings/lna_crossings.toml`, on `CROSSINGS_JOBS` cores, 2 by
default) and writes the record `doc/crossings.rst`, misses included.

Records outside CI: `make records` runs the transistor amplifier's frequency sweep at the
four corners and its tone-level points at typical (`records/lna_records.toml`, on
`RECORDS_JOBS` cores), and `make model-records` the same curves on the model, into
`build/records/`; `make records` also runs `make model-p1db`, the input P1dB in both gain
modes at the four corners from the model's power sweeps and transistor tone points
(`records/model_p1db*.csv`, `doc/plots/compression.png`). `make datasheet SIGNOFF_RUN="..."` then draws `doc/plots/` and fills
the generated tables of `doc/datasheet.rst` from the sign-off run in `build/signoff/lna`.
`make flow` runs the control logic through the stock OpenROAD flow in `build/ctrl_flow`
and prints its slack and the router's count.

## Run time

From the run folders of the clean-clone sign-off run of commit ef9b96a (`python3
scripts/cpu_table.py build/signoff/lna`), with nothing else on the machine: wall time of
each run, one thread each, up to eight at once on this 8-core machine, and for ngspice
decks the time points it took. A command bench (model, logic, flow) runs its tools one
after another on one core. For the `.ac`, `.noise` and `.op` benches (esd) the points are
frequency or operating points.

| bench | runs | s a run (mean, max) | time points a run | ms a time point | CPU-min |
|---|---|---|---|---|---|
| compression | 4 | 132, 237 | 4575 | 29 | 8.8 |
| esd | 4 | 12, 22 | 3 | 3.9e+03 | 0.8 |
| gainstep | 4 | 141, 241 | 5483 | 26 | 9.4 |
| iip3 | 4 | 232, 394 | 12012 | 19 | 15.5 |
| noise | 4 | 26, 44 | 4 | 6.6e+03 | 1.8 |
| power | 9 | 29, 31 | 1002 | 29 | 4.4 |
| powerdown | 4 | 112, 189 | 4300 | 26 | 7.5 |
| replica | 8 | 2, 2 | 199 | 9.4 | 0.2 |
| sparam | 4 | 17, 27 | 162 | 1e+02 | 1.1 |
| stability | 4 | 15, 28 | 324 | 46 | 1.0 |
| startup | 4 | 19, 30 | 645 | 30 | 1.3 |
| testmode | 17 | 97, 101 | 4605 | 21 | 27.4 |
| whole | 4 | 396, 673 | 15542 | 25 | 26.4 |
| flow | 1 | 43, 43 | command |  | 0.7 |
| logic | 1 | 4, 4 | command |  | 0.1 |
| model | 4 | 36, 44 | command |  | 2.4 |
| fault bias_feed_width (model) | 4 | 33, 40 | command |  | 2.2 |
| fault bias_no_startup (startup) | 4 | 16, 22 | 563 | 28 | 1.0 |
| fault gain_steer_inverted (sparam) | 4 | 8, 16 | 162 | 52 | 0.6 |
| fault logic_no_break_before_make (logic) | 1 | 3, 3 | command |  | 0.1 |
| fault powerdown_leg_armed (powerdown) | 4 | 107, 176 | 4292 | 25 | 7.2 |
| all | 97 | | | | 120 |

The whole CI run (`bash .ci/run`: package install, then pytest and both `signoff run`s
side by side) of commit ef9b96a took 25.1 minutes of wall time and 120.8 CPU-minutes
(`/usr/bin/time -v`, user and system time) on 8 cores with nothing else running; that of
4a2fd48, the same design and benches with pytest and the two sign-off runs one after
another, took 25.4 minutes and 119.4 CPU-minutes. Against the runs of 013c1b3 and
2519bae (53.4 and 48.6 minutes, 209.7 and 220.9 CPU-minutes) the benches fell from 252 to
120 CPU-min: the tone benches integrate by the trapezoidal rule at about 19 points a period
where gear took 44 (testmode 75.5 to 28.9 CPU-min, gainstep 24.3 to 8.8), the whole run
holds 15 542 points a run against 39 409 (74.2 to 24.8 CPU-min; 25-period gain windows, the
wake-up burst at EN + 1 us, a 2 ns step limit), the startup bench steps up to 100 ns where
nothing moves, and the model bench's detector run is trapezoidal too (model 5.2 to 2.2).
The esd bench adds 0.8 CPU-min. The whole run at ss_cold (643 s, started 6.5 min into the
sign-off run) ends the spec check at 17.8 min, and the fault check adds 7.3 min, its
powerdown fault's four runs two at a time. The RF input protection's target of 25
minutes on this machine is missed by 6 s in the run of ef9b96a and by 22 s in that of
4a2fd48; C3's 30 minutes are met and its 120 CPU-minutes missed by 0.8 in the later run
(`cpu_budget` in `signoff/pending`). At 121 CPU-min a 2-core machine would need about 60
minutes, inside CI's 120. The clean-clone CI run of d84af87, which changed documents alone,
took 44.1 minutes, SIGNOFF PASS for both configurations (in a folder with no ../shared
beside it, so signoff compared no lock): its benches took the same time
points a run at about twice the time a point (46 ms against 21 for the testmode deck,
231 CPU-min of lna's benches against 120).

## Files

| Path | Content |
|---|---|
| `design/` | one block a file: `lna_core.sp` (with `lna_det.sp`), `lna_bias.sp`, `lna_mux.sp`, `lna_esd.sp` (the kit's 2 kV pair, placed twice), `ind_q10.sp`, and the top `lna.sp`; the generated `testmode_cal.json` and `core_nominal.json` (`make calibrate`) |
| `rtl/lna_ctrl.sv` | control logic; `scripts/synth_ctrl.sh` makes `build/lna_ctrl.sp` |
| `benches/` | one ngspice deck a bench, named as the figures of `signoff/lna.limits.toml`; `normal.sp` is a block bench of the crossings, `replica.sp` one of the crossings and of the sign-off row `replica_mismatch`; `logic.sp`, `logic_cosim.sv` and `logic_reset.sv` serve the logic bench |
| `model/lna.va` | behavioural model (Verilog-A); `scripts/model_bench.py` fits it and compares it, `scripts/model_fit.py` holds the fits |
| `flow/` | the control logic through OpenROAD-flow-scripts: `config.mk`, `constraint.sdc`, `run.sh` and its Tcl hooks |
| `crossings/` | `lna_crossings.toml`, the configuration of the crossings outside CI |
| `records/` | `lna_records.toml` and decks of the records outside CI (frequency sweep, tone levels, the maximum RF input `maxin.sp`); the RF input protection's records `esd_pairs.csv`, `esd_maxin.csv` and `esd_maxin_points.csv` (`make esd-records`, `scripts/esd_records.py`); the generated P1dB records `model_p1db.csv` and `model_p1db_points.csv` (`make model-p1db`) |
| `scripts/` | sizing (`lna_size.py`, `device_sweep.py`), measurement (`rfmeas.py`, `post.py`), the layout rules (`layout_rules.py`, with `feed_resistance.py` for the RF feeds' resistance and current density), the typical table, `calibrate.py`, `crossings.py`, the model's bench and records (`model_p1db.py`: input P1dB in both gain modes), the logic bench (`logic_bench.py`, `logic_check.py`), the flow's report reader, records and datasheet (`records.py`, `datasheet.py`, `datasheet_plots.py`) |
| `signoff/` | `lna.toml`, the locked `lna.limits.toml`, and `pending` |
| `tests/` | pytest files, `cases/` (inputs the project wrote), `faults/` (planted faults) |
| `doc/` | `datasheet.rst` (with `plots/`), `design_review.rst` (review findings and what covers them), `design_notes.rst` (design failures, causes and fixes), `crossings.rst` (generated record of the crossings) |
