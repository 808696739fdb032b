# caddis-lna

caddis-lna is a 2.44 GHz low-noise amplifier hard macro for a wireless microcontroller
in IHP SG13G2 (sg13_lv MOS, rsil and rhigh resistors, cap_cmim capacitors), for 1.08 to
1.32 V and -40 to 105 C. The core is a cascode common-source stage with inductive
degeneration, sized by power-constrained simultaneous noise and input matching with a
gate-source MIM capacitor Cext. A constant-gm reference biases it. For production test a
MOS squaring detector and a bias replica can be routed to one pin, so that a tester can
check the gain with one CW tone and a DC meter. A small synchronous block sequences the
test mode.

This is the first cut: every block works on transistors at the typical corner, and the
whole sign-off run covers all locked corners on the schematic. The core is not drawn yet,
and the behavioural model, the logic's own bench and its flow come later
(`signoff/pending` lists every open item).

## Block diagram

```
 RF_IN --| CB |-- Lg --+------------ G  +---------------- lna_core ----------------+
 (50 ohm)  MIM   Q=10  |  RG (rhigh)    | M1 input, M2 cascode (gate at VDD, damped) |-- D --+-- RF_OUT
                       +----------------| Cext G-S (cmim), M3 mirror diode (1:20)    |       |  Ld || Rdq
                                        | M1 replica (1:60) for the test pin         |       +-- VDD
              S -- Ls Q=10 -- VSS       | lna_det: MIM tap > squaring pair > RC      |
                                        +----^ IB_CORE -------^ DET_EN ----- VDET ---+
                                             |                |               |
 CLK RST_N TEST_EN SEL > lna_ctrl > DET_EN, REP_EN, SW_DET, SW_REP            v
      (2-flop synchronisers, break-before-make)   lna_bias (constant gm)   lna_mux (2 TGs) -- TEST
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

## Results

Figures from the whole sign-off run named below, on the schematic (no layout is
extracted yet), worst over the locked corners tt, ss_hot, ss_cold and ff_cold unless a
row names fewer. Noise comes from `.noise`.

RESULTS_TABLE

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, Yosys (with
read_slang), Icarus Verilog, Python 3 with numpy, scipy, pytest and matplotlib, and the
sign-off command `signoff`. `signoff run signoff/lna.toml` judges every locked row of
the specification at every corner; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list `signoff/pending`.

## Commands

Main job: every bench once at the typical corner (tt, 1.2 V, 27 C, no mismatch), then the
table of the figures they printed:

    make typical

Tests: the unit tests of the sizing, the measurement code and the logic, then the whole
sign-off run (about 40 minutes on 8 cores):

    make test

Other targets: `make sizing` prints the device sizes with the equations they come from
(from a short kit sweep), `make calibrate` remakes the test-mode calibration pair
`design/testmode_cal.json` from the typical testmode run, and `make build/lna_ctrl.sp`
synthesises the control logic to kit cells.

## Run time

CPU_TABLE

## Files

| Path | Content |
|---|---|
| `design/` | one block a file: `lna_core.sp` (with `lna_det.sp`), `lna_bias.sp`, `lna_mux.sp`, `ind_q10.sp`, and the top `lna.sp` |
| `rtl/lna_ctrl.sv` | control logic; `scripts/synth_ctrl.sh` makes `build/lna_ctrl.sp` |
| `benches/` | one ngspice deck a bench, named as the figures of `signoff/lna.limits.toml` |
| `scripts/` | sizing (`lna_size.py`, `device_sweep.py`), measurement (`rfmeas.py`, `post.py`), the typical table |
| `signoff/` | `lna.toml`, the locked `lna.limits.toml`, and `pending` |
| `tests/` | pytest files, `cases/` (inputs the project wrote), `faults/` (planted faults) |
| `doc/` | `design_review.rst` (review findings and what covers them), `design_notes.rst` (design failures, causes and fixes) |
