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
corner. A gain pin GAIN selects low gain for strong signals: the cascode is split, and in
low gain three quarters of M1's signal current is steered to VDD, a step of about 12 dB
with M1's bias and the input match unchanged; the step, the low-gain match, noise,
stability and compression, and the time a gain change takes are rows at every corner.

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

The drawn core is 223.8 um x 77.5 um (`lna_core.area_um2` = 17333); the inductors Lg,
Ls and Ld, the DC block, the bias reference, the mux and the logic lie outside it.

## Block diagram

```
 RF_IN --| CB |-- Lg --+------------ G  +---------------- lna_core ----------------+
 (50 ohm)  MIM   Q=10  |  RG (rhigh)    | M1 input, cascode 15+45 to D, 45 to VDD    |-- D --+-- RF_OUT
                       |                | (split by GAIN: steering in low gain)      |       |
                       +----------------| Cext G-S (cmim), M3 mirror diode (1:20)    |       |  Ld || Rdq
                                        | M1 replica (1:60) for the test pin         |       +-- VDD
              S -- Ls Q=10 -- VSS       | lna_det: MIM tap > squaring pair > RC      |
                                        +----^ IB_CORE -------^ DET_EN ----- VDET ---+
                                             |                |               |
 CLK RST_N TEST_EN SEL > lna_ctrl > DET_EN, REP_EN, SW_DET, SW_REP            v
  EN > (reset) (2-flop synchronisers,            lna_bias (constant gm,   lna_mux (2 T-switches) -- TEST
               break-before-make)                 off while EN = 0) < EN
```

## Pins

| Pin | Domain | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RF_IN | RF input | 50 ohm source, DC-blocked on chip by CB |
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
The table is `spec/table.md` of the whole sign-off run of commit e156074 (`bash .ci/run`
in a clean clone, 2026-12-25), copied as signoff wrote it. In every run lna_core is its
C-only extraction from the drawn layout; lna_bias, lna_mux and the logic are simulated
from their netlists, which is why signoff's status column reads "met on the schematic".
The model rows are the Verilog-A model's, fitted at each corner; the logic and flow rows
come from the RTL, the kit-cell netlist and the routed block. The same run gave
SIGNOFF PASS for `signoff/lna_core.toml` (DRC, LVS, the core's gain row at 17.21 dB
worst, at ss_cold, the layout-rule rows and the RF-feed rows below, with its layout fault
caught) and SIGNOFF PASS for `signoff/lna.toml`, with its four planted faults caught
(bias start-up leg, bias feed width, break-before-make, and the start-up leg left armed
while powered down). Against the run of commit 8e90042 this step adds the power-down pin
EN: the rows of the off current and the wake-up, the whole run's power-down cycle and EN
falling in test mode (both in its mode checks), and the logic reset by EN. The
reference's EN-edge kick also shortens the start-up from the supply ramp (1.06 us worst,
was 1.34); the core current over the mismatch samples reads -5.86 to +2.00 % (was -5.73
to +2.01 %, against the nominal that `make calibrate-core` remade from a power run at commit cc6f743); the
other analog rows moved by at most 0.002 dB and 0.002 mW; and the routed logic's setup and
hold slack are 23.656 and 0.1158 ns (were 23.829 and 0.1185). The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Voltage gain at 2.44 GHz, output over input pin, 150 fF load, extracted core | at least 12 | 17.212 | dB | ss_cold | 17.212 | 19.792 | met on the schematic |
| Voltage gain at 2.44 GHz at typical | at least 12 | 18.887 | dB | tt | 18.887 | 18.887 | met on the schematic |
| Voltage gain at 2.44 GHz, slow hot corner | at least 12 | 19.792 | dB | ss_hot | 19.792 | 19.792 | met on the schematic |
| Voltage gain at 2.44 GHz, slow cold corner | at least 12 | 17.212 | dB | ss_cold | 17.212 | 17.212 | met on the schematic |
| Voltage gain at 2.44 GHz, fast cold corner | at least 12 | 17.271 | dB | ff_cold | 17.271 | 17.271 | met on the schematic |
| Noise figure at 2.44 GHz from .noise, 50 ohm source, extracted core | at most 4.5 | 2.6684 | dB | ss_hot | 1.5931 | 2.6684 | met on the schematic |
| Worst S11 from 2.40 to 2.48 GHz, extracted core | at most -8 | -15.585 | dB | ss_hot | -21.056 | -15.585 | met on the schematic |
| IIP3 from two -35 dBm tones at 2.43 and 2.45 GHz | at least -15 | 4.2282 | dBm | ss_hot | 4.2282 | 7.5565 | met on the schematic |
| Test mode: gain inferred from the detector at a -30 dBm tone, against simulated gain | at most 1.5 | 0.563 | dB | ss_hot temp=27 vdd=1.32 | 0.0012 | 0.563 | met on the schematic |
| Test-mode gain error over fixed-seed mismatch samples at typical | at most 1.5 | 0.2909 | dB | tt sample 2 | 0.0001 | 0.2909 | met on the schematic |
| Normal-mode supply power, from a transient | at most 5.3 | 4.2891 | mW | tt | 4.2891 | 4.2891 | met on the schematic |
| Normal-mode supply power over fixed-seed mismatch samples at typical | at most 5.3 | 4.3625 | mW | tt sample 4 | 4.0571 | 4.3625 | met on the schematic |
| Bias start-up: supply ramp to supply current settled within 2 percent | at most 10 | 1.0607 | us | ss_cold | 0.9617 | 1.0607 | met on the schematic |
| Supply current after start-up: the reference left its zero-current state | at least 1 | 2.5327 | mA | ss_cold | 2.5327 | 4.9897 | met on the schematic |
| Least Edwards-Sinsky mu of the amplifier two-port from 0.1 to 10 GHz | at least 1 | 1.6062 |  | ff_cold | 1.6062 | 1.6736 | met on the schematic |
| Whole circuit with its logic, transient: gain of a -30 dBm tone at 2.44 GHz | at least 12 | 18.598 | dB | tt | 18.598 | 18.598 | met on the schematic |
| Whole circuit with its logic, transient: gain at every corner | at least 12 | 16.869 | dB | ss_cold | 16.869 | 19.441 | met on the schematic |
| Whole circuit: mode checks that failed (reset, normal, detector, bias replica) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Behavioural model against transistors: gain at 2.44 GHz | at most 0.5 | 0.001 | dB | ff_cold | 0.0001 | 0.001 | met on the schematic |
| Self-checking bench of the test-mode logic: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed logic: worst setup slack at slow and fast corners | at least 0 | 23.656 | ns | tt | 23.656 | 23.656 | met |
| Routed logic: worst hold slack at slow and fast corners | at least 0 | 0.1158 | ns | tt | 0.1158 | 0.1158 | met |
| Routed logic: detailed-route violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stretch: noise figure at typical | at most 3 | 2.0593 | dB | tt | 2.0593 | 2.0593 | met on the schematic (stretch) |
| Stretch: worst S11 from 2.40 to 2.48 GHz at every corner | at most -10 | -15.585 | dB | ss_hot | -21.056 | -15.585 | met on the schematic (stretch) |
| Core current, read across Ls's series loss, over fixed-seed mismatch samples at typical against the typical run without mismatch; the plan's row (target +-7 %, review E3 and F4) | at least -10, at most 10 | -5.86 | % | tt sample 5 | -5.86 | 2 | met on the schematic |
| Normal-mode supply power over fixed-seed mismatch samples at typical, within the plan's +3 sigma budget of 4.8 mW (review R8) | at most 4.8 | 4.3625 | mW | tt sample 4 | 4.0571 | 4.3625 | met on the schematic |
| Bias replica current into the tester's 0.30 V against I_M1/60 over fixed-seed mismatch samples at typical; the limit is the plan's replica accuracy | at least -10, at most 10 | -3.9938 | % | tt sample 3 | -3.9938 | 3.4011 | met on the schematic |
| Behavioural model: worst S11 from 2.40 to 2.48 GHz, parameters from the block runs of the corner | at most -8 | -15.461 | dB | ss_hot | -21.166 | -15.461 | met on the schematic |
| Behavioural model: voltage gain at 2.44 GHz, parameters from the block runs of the corner | at least 12 | 17.212 | dB | ss_cold | 17.212 | 19.791 | met on the schematic |
| Supply current with EN = 0 and the clock stopped, averaged over 2 us of a transient | at most 1 | 0.3921 | uA | ss_hot | 0.0006 | 0.3921 | met on the schematic |
| Wake-up after 5.5 us off: EN rising to the core current within 2 % of final, where a -30 dBm burst holds the gain within 0.5 dB of the final burst's | at most 2 | 0.5697 | us | ss_cold | 0.2718 | 0.5697 | met on the schematic |

The RF-feed rows of `signoff/lna_core.toml` in the same run (the rule script's resistor
mesh on the GDS with the kit's typical extraction figures; the current density at 6.8 mA
on S and 6.0 mA on M1 to M2 and D, which bound the greatest supply current over the
corners and crossings, 5.11 mA at ff, 1.32 V, 105 C):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drawn series resistance from the G pin (TopMetal1) to M1's gate contacts, typical kit figures | at most 1 | 0.641 | ohm | tt | 0.641 | 0.641 | met |
| Drawn series resistance from the S pin (Cext's bottom plate) to M1's source contacts, typical kit figures | at most 0.5 | 0.262 | ohm | tt | 0.262 | 0.262 | met |
| Drawn series resistance from the D pin (Metal3) to M2's drain contacts, typical kit figures | at most 1 | 0.333 | ohm | tt | 0.333 | 0.333 | met |
| Drawn series resistance from CCG's top plate to M2's gate contacts, typical kit figures | at most 10 | 3.176 | ohm | tt | 3.176 | 3.176 | met |
| Worst DC current density of M1's path (S, M1 to M2, D) over the tech LEF's limit: wire cross-sections and cuts | at most 1 | 0.948 |  | tt | 0.948 | 0.948 | met |

The goals that hold every corner within 3 dB of typical gave `gain_rise_db` = 0.9048 and
`gain_fall_db` = 1.6748 in the same run. The whole-circuit transient gain at tt (18.598 dB)
reads lower than the small-signal gain (18.887 dB) because Gear integration damps the
tone (`doc/design_notes.rst`). The two-tone products at tt follow the 3:1 slope from -35
to -25 dBm a tone (records in the datasheet), so the tt IIP3 is a figure of the circuit
and not of the simulator's floor; the IIP3 row is set by ss_hot.

### Power-down

EN = 0 clamps the bias reference at zero current, pulls M1's gate to VSS and holds the
logic in reset; EN = 1 restarts the reference from that state with an EN-edge kick. The
`powerdown` bench in the same sign-off run (e156074), EN low for 5.5 us with the supply
up, then high:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Off current, clock stopped (uA; row at most 1) | 0.0728 | 0.392 | 0.0006 | 0.0249 |
| Off current, 32 MHz clock running into the held logic (uA; stated, not gated) | 7.92 | 6.33 | 5.58 | 12.27 |
| Wake-up, EN rising to gain within 0.5 dB (us; row at most 2) | 0.343 | 0.402 | 0.570 | 0.272 |

At the crossings (`make crossings` at commit e54d488, `doc/crossings.rst`) the off current
is 0.0006 to 0.397 uA at the slow corners and ff at -40 C, and 4.03 and 4.47 uA at ff,
105 C and 1.08 and 1.32 V, against the plan's 10 uA budget there; the wake-up is 0.199
to 0.570 us. The whole run's power-down cycle in normal mode (clock stopped while off,
tone off) read 0.009 to 0.398 uA while off and the gain within 0.004 dB of the first
window's 2 us after EN rose; EN falling in test mode, with SW_REP closed and the tester's
force on, opened both switches and left 0.042 to 0.427 uA (same run, all four corners,
every mode check met). The wake-up curve is in the datasheet (`doc/plots/wakeup.png`).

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

Tests: the unit tests of the sizing, the measurement code, the layout rules, the logic,
the model's fits and the flow's report reader, then the sign-off runs of
`signoff/lna_core.toml` and `signoff/lna.toml` (about 45 minutes on 8 cores in the run of
e156074):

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
`build/records/`. `make datasheet SIGNOFF_RUN="..."` then draws `doc/plots/` and fills
the generated tables of `doc/datasheet.rst` from the sign-off run in `build/signoff/lna`.
`make flow` runs the control logic through the stock OpenROAD flow in `build/ctrl_flow`
and prints its slack and the router's count.

## Run time

From the run folders of the same sign-off run (`python3 scripts/cpu_table.py
build/signoff/lna`): wall time of each run, one thread each, up to eight at once on this
8-core machine, and for ngspice decks the time points it took. A command bench (model,
logic, flow) runs its tools one after another on one core. For the `.ac` and `.noise`
benches the points are frequency points.

| bench | runs | s a run (mean, max) | time points a run | ms a time point | CPU-min |
|---|---|---|---|---|---|
| iip3 | 4 | 259, 483 | 12080 | 21 | 17.2 |
| noise | 4 | 10, 20 | 2 | 5.2e+03 | 0.7 |
| power | 9 | 36, 43 | 1025 | 35 | 5.4 |
| powerdown | 4 | 139, 215 | 4540 | 31 | 9.3 |
| replica | 8 | 2, 2 | 198 | 8.2 | 0.2 |
| sparam | 4 | 7, 10 | 81 | 90 | 0.5 |
| stability | 4 | 10, 17 | 162 | 63 | 0.7 |
| startup | 4 | 42, 66 | 2182 | 19 | 2.8 |
| testmode | 17 | 259, 285 | 10471 | 25 | 73.4 |
| whole | 4 | 938, 1582 | 35378 | 27 | 62.5 |
| flow | 1 | 49, 49 | command |  | 0.8 |
| logic | 1 | 3, 3 | command |  | 0.1 |
| model | 4 | 50, 55 | command |  | 3.3 |
| fault bias_feed_width (model) | 4 | 48, 50 | command |  | 3.2 |
| fault bias_no_startup (startup) | 4 | 34, 45 | 2100 | 16 | 2.2 |
| fault logic_no_break_before_make (logic) | 1 | 4, 4 | command |  | 0.1 |
| fault powerdown_leg_armed (powerdown) | 4 | 111, 184 | 4514 | 25 | 7.4 |
| all | 81 | | | | 190 |

The whole CI run (`bash .ci/run`: package install, pytest and both `signoff run`s) of
commit e156074 took 44.6 minutes of wall time and 192.2 CPU-minutes (`/usr/bin/time -v`,
user time) on 8 cores, with nothing else running. Both targets are missed and
`cpu_budget` stays in `signoff/pending`. Two causes add up. The machine: the testmode
deck, changed by this step only in EN tied high, took 25 ms a time point against 19 in
the run of 8e90042, and the whole deck without the power-down cycle (commit b5861e1) took
1087 s at ss_cold alone on this machine, where that run's four whole runs took at most
606 s. The design: the whole run's power-down cycle and EN falling in test
mode add about 14 000 time points (35 378 a run against 20 686), most of them the clock's
edges through the logic's kit cells in the 2 us from EN rising to the wake burst, which
the microcontroller clocks (`doc/design_notes.rst`, Whole run with longer steps); whole
went from 26.9 to 62.5 CPU-min and its ss_cold run, 1582 s, is the last to end, since
signoff starts the benches in the order of the locked rows and whole starts about 12
minutes in. The powerdown bench and its fault add 16.7 CPU-min. Earlier clean-clone runs:
8e90042 22.0 minutes and 114.0 CPU-minutes (0c597c5 21.9 and 113.6, e8807e5 20.6 and
105.9), 2e51802 26.6 and 136.3, f2871cb 25.8 and 132.6, df5c547 27.1 and 135.8, 9ac719c
24.5 and 122.7, efa4f2f 27.4 and 143.3, 36da568 23.3 and 115.5. At 192 CPU-min a 2-core
machine would need about 100 minutes, inside CI's 120. The main job (`make typical`,
clean clone of commit e156074) took 11.5 minutes and 21.7 CPU-minutes, exit 0, with every bench's figures printed.

New runs of this step outside CI: `make crossings` at commit e54d488 took 14.5 minutes on
7 cores; its whole run at ff, 1.08 V, 105 C took 783 s at 34 761 time points, 23 ms a
point, and its seven powerdown runs 126 s on average (217 s at most) at 4547 points, 28 ms
a point (`python3 scripts/cpu_table.py build/crossings`).

## Files

| Path | Content |
|---|---|
| `design/` | one block a file: `lna_core.sp` (with `lna_det.sp`), `lna_bias.sp`, `lna_mux.sp`, `ind_q10.sp`, and the top `lna.sp`; the generated `testmode_cal.json` and `core_nominal.json` (`make calibrate`) |
| `rtl/lna_ctrl.sv` | control logic; `scripts/synth_ctrl.sh` makes `build/lna_ctrl.sp` |
| `benches/` | one ngspice deck a bench, named as the figures of `signoff/lna.limits.toml`; `normal.sp` is a block bench of the crossings, `replica.sp` one of the crossings and of the sign-off row `replica_mismatch`; `logic.sp`, `logic_cosim.sv` and `logic_reset.sv` serve the logic bench |
| `model/lna.va` | behavioural model (Verilog-A); `scripts/model_bench.py` fits it and compares it, `scripts/model_fit.py` holds the fits |
| `flow/` | the control logic through OpenROAD-flow-scripts: `config.mk`, `constraint.sdc`, `run.sh` and its Tcl hooks |
| `crossings/` | `lna_crossings.toml`, the configuration of the crossings outside CI |
| `records/` | `lna_records.toml` and decks of the records outside CI (frequency sweep, tone levels) |
| `scripts/` | sizing (`lna_size.py`, `device_sweep.py`), measurement (`rfmeas.py`, `post.py`), the layout rules (`layout_rules.py`, with `feed_resistance.py` for the RF feeds' resistance and current density), the typical table, `calibrate.py`, `crossings.py`, the model's bench and records, the logic bench (`logic_bench.py`, `logic_check.py`), the flow's report reader, records and datasheet (`records.py`, `datasheet.py`, `datasheet_plots.py`) |
| `signoff/` | `lna.toml`, the locked `lna.limits.toml`, and `pending` |
| `tests/` | pytest files, `cases/` (inputs the project wrote), `faults/` (planted faults) |
| `doc/` | `datasheet.rst` (with `plots/`), `design_review.rst` (review findings and what covers them), `design_notes.rst` (design failures, causes and fixes), `crossings.rst` (generated record of the crossings) |
