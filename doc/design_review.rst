Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below came with a failing case; the table keeps the case, its severity, the fix
and the test or run that covers it. Findings R1 to R9 are from the first review of the
plan, T1 and T2 from a second review of the plan and the specification, C1 to C7 from a
review of the first cut (its netlists and the waveforms of its clean-clone CI run), and
D1 to D4 from the review of the plan for the corners, layout and model steps, E1 to E5
from the review of the signed-off design (commit 36da568: its netlists, its GDS and the
waveforms of a clean-clone CI run), and F1 to F5 from the review of the plan beyond the
specification (power-down, gain step, RF feeds); F1, F2 and F4 are closed by the power-down
step (EN), and F3 and F5 by the gain step (GAIN). G1 to G4 are from the review of the RF-feed
repairs and H1 to H5 from the review of the plan for RF input protection; the RF input
protection step closes G1, G2, H1, H2, H4 and H5, and leaves G3 (by seconds), G4 and the
HBM record of H3 open. "Covered
now" means the test or run exists in this repository and runs in CI; every row, bench
and fault named so ran in the clean-clone CI runs of commits 2e51802 and df5c547 (2026-12-24, SIGNOFF
PASS for both configurations, the same figures) and of commit efa4f2f (2026-12-25, SIGNOFF PASS for
both, with the eight-finger bias replica) and of commit 8e90042 (2026-12-25, SIGNOFF PASS for both,
with the RF feeds' rows, the resized reference and the T-switches) and of commit e156074
(2026-12-25, SIGNOFF PASS for both, with the power-down pin EN) and of commit 013c1b3
(2026-12-25, SIGNOFF PASS for both, with the gain pin GAIN) and of commits 4a2fd48 and
ef9b96a (2026-12-25, SIGNOFF PASS for both, with the RF input protection; the figures of
ef9b96a are in ``README.md``). Runs outside CI are named with their own commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - With method III the real part of Z_opt is at most 0.61 Q_in R_s for r = Ct/Cgs >= 1,
       so at Q_in of about 1 the device cannot see the 60 ohm it needs: no W1, or Cext < 0.
     - serious
     - The sizing script minimises the total F with the noise-mismatch term for the source
       the device really sees, under the IIP3 and power constraints, and reports when no
       exact noise match exists.
     - Covered now: ``tests/test_lna_size.py`` (Q_in = 1 reports no exact match, Q_in,opt
       and F_min constants) and the table that ``make sizing`` prints.
   * - R2
     - ngspice adds 27 K to a resistor's instance temperature in its noise, so a source
       resistor at 16.85 C reads 317 K and a 4.75 dB design reads 4.50 dB.
     - serious
     - The source resistor is ``noisy=0`` and ``F = 1 + onoise^2 / (4 k T0 R_s |H|^2)``.
     - Covered now: ``tests/test_rfmeas.py`` (series pad of known NF, typed-in and from an
       ngspice run) and ``benches/noise.sp``.
   * - R3
     - One beta-multiplier cannot be constant-gm for the core and PTAT for the detector;
       with rhigh the test-mode error reaches 1.8 to 2.2 dB.
     - serious
     - Core reference in moderate inversion with an rsil resistor (``lna_bias``); the
       detector has its own weak-inversion PTAT reference, R_out of the same rsil, and a
       MIM tap; the testmode bench prints ``pin_ratio_db``.
     - Covered now: the ``testmode`` row at tt, ss_hot and ff_cold, each at 1.08, 1.2 and
       1.32 V, 27 C, and ``whole_modes`` (detector reference within 10 % 250 ns after
       DET_EN).
   * - R4
     - ``whole.mode_faults`` held the detector to 1.5 dB at every corner, although its slope
       goes as 1/T; the design is right and the row would fail at the cold corners.
     - serious
     - The whole-circuit run checks the detector functionally: dV > 20 mV and the
       T-corrected inferred gain within 3 dB of the run's gain. The 1.5 dB accuracy stays
       with the 27 C testmode row.
     - Covered now: ``scripts/post.py whole`` with its tests, ``whole_modes`` at every
       corner.
   * - R5
     - Pair mismatch in the detector is about 23 % of the signal per sigma, and a negative
       offset clips VDET at 0 V.
     - serious
     - TEST is read with the tone off and on and the gain comes from dV; the replica sinks
       0.8 of the squaring device's width so V_off keeps a positive pedestal.
     - Covered now: ``testmode_mismatch`` (8 fixed-seed samples at tt).
   * - R6
     - With R_out of 143 kOhm, closing SW_DET onto the tester's 2 pF leaves a reading
       250 ns later 2 dB low.
     - moderate
     - R_out is 20 kOhm of rsil with 0.25 pF, tau_eff about 45 ns; the bench windows are
       sized from tau_eff.
     - Covered now: ``benches/testmode.sp`` prints both readings; the whole run reads
       them as well.
   * - R7
     - At about 6 ms a step the locked runs need about 245 CPU-min, past CI's time on two
       cores.
     - serious (2 cores)
     - Every run is counted, the tone is on only while it is measured, the step follows
       the tone, and the README keeps a CPU table from the CI run.
     - Covered now: the CPU table in ``README.md``. The clean-clone run of commit 3fd498a
       took 127.4 CPU-min and 25.4 min on 8 cores, past the 120 CPU-min target of C3;
       listed as ``cpu_budget``.
   * - R8
     - With one small M3 finger, core current sigma is 8 to 12 % and one of 8 samples
       exceeds 5.3 mW with probability 0.23 to 0.59.
     - moderate
     - Core near 3.2 mA at tt, M3 of three of M1's fingers with N = 20.
     - Covered now: ``power_mismatch`` (8 fixed-seed samples at tt). Worst sample 4.489 mW
       in the run of df5c547 and 5.129 mW in the run of efa4f2f, whose larger extracted
       core puts the same seeds on other draws; the core current's sigma over 32 replica
       samples at tt was about 10 % (``doc/design_notes.rst``, Replica mismatch). After
       E3's fix, 4.364 mW in the run of 8e90042, with ``power_mismatch_budget`` (4.8 mW)
       and ``core_current_mismatch`` (-5.7 to +2.0 %).
   * - R9
     - The NF budget left out the de-Q'd tank, 0.07 to 0.17 of F - 1.
     - moderate
     - The sizing script adds 4 R_p / (R_s A_v^2) to F before it picks Q_in.
     - Covered now: ``tests/test_lna_size.py`` (the tank term is in F), the ``nf`` and
       ``nf_tt_stretch`` rows.
   * - T1
     - The start-up row can pass with a dead start-up circuit, because a 1 us supply ramp
       pushes 0.54 uA through the PMOS diode and starts the loop by itself; a slow supply
       would not.
     - serious
     - The startup bench runs twice: once with the 1 us ramp, and once with VDD already
       up and the beta-multiplier's gate lines held at zero current until 2 us, then
       released. It reports the slower settling and the lower current of the two.
     - Covered now: ``benches/startup.sp`` at every corner, and the planted fault
       ``tests/faults/bias_no_startup.patch`` (start-up leg left out), which the ramp alone
       does not catch (the loop starts by itself in 5.5 us) and the held run does.
   * - T2
     - Test-mode accuracy relies on the resistor and MIM corners cancelling, but the
       locked corners move them together; res bcs with cap wcs can reach about 1.9 dB.
     - serious
     - The tap is MIM on both sides (63 fF over 60 fF of MIM and about 50 fF of gate),
       so its ratio follows the MIM corner less than a MIM over a gate alone. Hand runs
       of the testmode bench at tt, 1.2 V, 27 C gave 0.36 dB with res bcs and cap wcs
       and 0.41 dB with res wcs and cap bcs. The case did not fail there.
     - Covered outside CI by ``make crossings`` (``doc/crossings.rst``, commit ca15777):
       the testmode bench at the ss and ff MOS corners, each with res bcs and cap wcs and
       with res wcs and cap bcs, at 1.08 and 1.32 V and 27 C; worst error 0.81 dB
       (ff_cold_rb_cw, 1.32 V).
   * - C1
     - The detector's conversion gain followed the MOS corner: at 1.2 V and 27 C its step
       was +1.0 dB (ss) and -0.9 dB (ff) from typical while the gain moved by -0.1 and
       -0.2 dB, and the supply added about 0.35 dB, so the testmode row read 1.446 dB
       at ss_hot, 1.32 V.
     - serious
     - Operating points named three causes (``doc/design_notes.rst``, Detector slope
       followed the MOS corner): the replica sink's output conductance at L = 0.13 um,
       DIBL in the PTAT pair, and the corner models' 10 % spread of n at L = 0.13 um.
       The sink is now long-channel, the PTAT pair is cascoded, and both the PTAT pair
       and the squaring pair are at L = 0.5 um; R_out is twelve units of the reference
       resistor.
     - Covered now: ``testmode`` (9 points) and ``testmode_mismatch`` rows; the
       crossings record ``doc/crossings.rst``.
   * - C2
     - The gain follows the supply: from 1.08 to 1.32 V it rises by 1.1 to 1.4 dB at
       every process corner, because the bias reference and M1's drain both follow VDD.
     - moderate
     - No circuit change: a cascode that fixed the reference's DIBL needs about 0.25 V
       more than ss_cold at 1.08 V leaves. The extracted core was checked instead: the
       worst fall from typical is 1.76 dB (ss_cold) against 3 dB (``doc/design_notes.rst``,
       Gain against supply).
     - Covered now: the gain rows on the extracted core and the goals ``gain_rise_db``
       and ``gain_fall_db``.
   * - C3
     - The whole CI run took 241 CPU-min and 40.6 min on 8 cores, past 120 CPU-min and
       30 min; about 91 % of a testmode run's points fell while the tone was on, waiting
       for TEST to settle through R_out and the tester's 2 pF.
     - serious
     - A PMOS follower (body at its source) now drives the mux from the detector's RC,
       so TEST settles with that RC (about 14 ns fitted) and not with R_out into the
       tester's 2 pF; the tone is on for 75 ns in a testmode run instead of 250 ns. The
       whole run's windows follow, the power run is shorter, and the main job runs its
       benches side by side.
     - Covered now: the CPU table in ``README.md`` from the CI run of commit 3fd498a:
       testmode 66 CPU-min (was 148), the whole CI 127.4 CPU-min and 25.4 min on
       8 cores. The 30-minute wall time is met; 120 CPU-min is not (``cpu_budget``;
       later runs in ``README.md``, Run time: 143.3 CPU-min and 27.4 min for efa4f2f,
       114.0 CPU-min and 22.0 min for 8e90042 on a machine that took 19 ms a time point
       against 24).
   * - C4
     - The whole run never left test mode, so the return to normal mode was never
       simulated.
     - moderate
     - The whole run lowers TEST_EN after the replica window and checks, with the
       tester's 0.30 V force still on, ``|I_TEST| < 0.1 uA`` with both switches low, the
       detector's supply current back under 1 uA and the gain back.
     - Covered now: ``whole_modes`` at every corner.
   * - C5
     - The calibration's windows were written twice, in the Makefile and in
       ``signoff/lna.toml``.
     - moderate
     - ``make calibrate`` (``scripts/calibrate.py``) reads the testmode bench's post line
       from ``signoff/lna.toml``; the calibration pair was remade from the typical run of
       the extracted core and says so.
     - Covered now: the testmode row at typical (error 0 at the calibration point) and
       ``tests/test_calibrate.py``.
   * - C6
     - The tester knows the available power, not V(RF_IN): the input match enters the
       error directly (pin_ratio_db from -0.16 to +0.60 dB in the CI run against +0.17 dB
       at the calibration point).
     - serious
     - Budgeted with C1: the MIM tap's ratio moves against the match term with the MIM
       corner; the nine test points and the crossings with resistor and MIM corners
       apart print ``pin_ratio_db`` beside the error.
     - Covered now: the ``testmode`` row and the crossings record.
   * - C7
     - The whole run asked for a detector step above 20 mV at every corner, but the step
       goes as 1/T by design and lands near 20 mV at ss_hot once C1 is fixed.
     - serious
     - The check judges dV x T/300.15 K against 20 mV and prints ``det_delta_mv`` and
       ``det_delta_corr_mv`` at each corner.
     - Covered now: ``whole_modes`` at every corner.
   * - D1
     - Shorter windows and fewer points alone leave about 167 CPU-min against 120.
     - serious
     - As C3: the follower takes the settling out of the tone-on span.
     - Covered now: the CPU table in ``README.md`` (127.4 CPU-min for the whole CI run
       of commit 3fd498a, ``cpu_budget`` open).
   * - D2
     - The whole run's 20 mV floor fails at the hot corner once the detector is fixed.
     - serious
     - As C7.
     - Covered now: ``whole_modes``.
   * - D3
     - The whole bench's device probes (@n.xdut.xcore...) vanish in the flat extracted
       core, so every whole run would stop with an ngspice error.
     - serious
     - The whole bench reads the core current across Ls's series loss, the detector's
       current from the supply with the detector on and off (averaged over whole clock
       periods), and the test pin's current from the tester's source.
     - Covered now: ``whole`` rows on the extracted core at every corner, and the
       ``model`` row, whose bench fits the model from port quantities of the extracted
       core (``scripts/model_bench.py``).
   * - D4
     - Released, the TEST pin takes about 7 us to fall through 1 MOhm and 2 pF, so a
       voltage check of high impedance after the exit would need a long run.
     - serious (budget)
     - The tester's 0.30 V force stays on after the exit, and high impedance is judged by
       ``|I_TEST| < 0.1 uA`` with both switches low.
     - Covered now: ``whole_modes``.
   * - E1
     - M1's gate was fed from the G pin through one TopVia1 and one cut of each of Via4 to
       Via1 (38 ohm at typical figures, 82 at the high ones) and M2's gates from CCG
       through single cuts and a 0.3 um Metal4 track (about 80 ohm), all unseen by the
       C-only extraction; with 38 ohm in series NF 4.23 dB, gain 13.3 dB, S11 -12.4 dB at
       tt.
     - serious
     - G comes down in one block of every level under M1 and spreads along a Metal2 strap
       over the lower gate bar; S on Metal2 to Metal5 plates and straps; CG on a TopMetal1
       line to CCG; M1's drain and M2's source strips widened where the current leaves
       them; Lg 9.3 nH for the 12 fF the feeds add at G (``doc/design_notes.rst``, RF
       feeds through single cuts).
     - Covered now: ``rf_gate_ohm``, ``rf_source_ohm``, ``rf_drain_ohm``,
       ``rf_cascode_gate_ohm`` and ``em_ratio`` in ``signoff/lna_core.toml`` (E2; 0.641,
       0.262, 0.333 and 3.18 ohm and 0.948 in the run of 8e90042), and the frequency-sweep
       record with the measured G feed in series (``doc/datasheet.rst``, Area: NF +0.045 dB
       at tt).
   * - E2
     - Nothing measured the drawn feeds' series resistance or the current density of M1's
       DC path.
     - serious
     - ``scripts/feed_resistance.py``: a resistor mesh on the drawn shapes of each net,
       traced from its label, with the kit's typical extraction figures; terminals are the
       device's contacts; the current density is judged across every wire cross-section
       and every cut against the tech LEF.
     - Covered now: the five rows above and ``tests/test_feed_resistance.py`` (one cut
       against arrays of 4 and 16, straps of known squares, stacks in both orders,
       contact arrays, cross-section and cut currents, missing or garbled GDS, labels and
       nets that fail).
   * - E3
     - Over the 8 samples at tt the normal-mode power reached 5.129 mW against 4.094 mW
       nominal, 3 % inside 5.3 mW; the reference's small pair and M3's three fingers set
       the spread.
     - moderate
     - Sigma budget (DC deck of lna_bias with M3 and M1 as finger instances, 300 draws a
       source): pair 9.4 %, PMOS mirror 2.0 %, MPC 0.4 %, M3 2.8 % of the core current
       after M3 became six fingers (N = 10); with the pair at L = 1 um and K = 16 and PMOS
       units of one 4/1 um finger, 1.0, 0.9, 0.2 and 2.8 %, 3.2 % in all, at the same
       current (``doc/design_notes.rst``, Core current over mismatch).
     - Covered now: ``core_current_mismatch`` (+-10 %) and ``power_mismatch_budget``
       (4.8 mW) in ``signoff/lna.toml``, 8 fixed-seed samples at tt, with the nominal
       from ``make calibrate-core``: -5.7 to +2.0 % and 4.364 mW worst in the run of
       8e90042; S11 and the gain spread after resizing in the same run (worst S11
       -15.6 dB at ss_hot, gain +0.90/-1.67 dB from tt).
   * - E4
     - The datasheet gave only the typical power, while the constant-gm reference lets the
       supply current span about 2 to 5.9 mA over the corners.
     - minor
     - The datasheet gives the supply current and power at each locked corner and the
       crossings, greatest first.
     - Covered now: the startup bench's supply current at the four corners in the
       sign-off run and at the crossings (``doc/crossings.rst``, with ff at 1.32 V and
       105 C added), tabulated by ``scripts/datasheet.py``.
   * - E5
     - The whole run at ff, 1.08 V, 105 C read 18.2 mV at TEST in normal mode through the
       tester's 1 MOhm against 10 mV: about 18 nA through the two off transmission gates;
       the crossings ran only the normal bench there.
     - moderate
     - Each mux path is a T-switch, its middle node held at VSS while open
       (``doc/design_notes.rst``, Test pin leaking at fast and hot).
     - Covered outside CI: the whole run at ff_hot_lv in ``make crossings``
       (``doc/crossings.rst``); the normal bench at ff, 1.32 V, 105 C joins the
       crossings. In CI: ``whole_modes`` at the four corners.
   * - F1
     - Held at zero as the power-down state, the reference's start-up leg stays armed and
       draws 0.2 to 0.65 mA from the PB clamp into the NA clamp; the static pull-up leaves
       about 0.45 uA.
     - serious
     - The start-up leg armed by EN: pull-up sourced from EN, SU held low while EN = 0, so
       it re-arms on EN's rising edge (``design/lna_bias.sp``).
     - Covered now: ``pd_current`` at the four corners (0.0006 to 0.392 uA in the run of
       e156074) and at the crossings (``doc/crossings.rst``, commit e54d488); the planted
       fault ``powerdown_leg_armed`` (pull-up left on VDD, SU not held) is caught by
       ``pd_current``; the wake-up from the zero-current state by ``wake`` at every corner.
   * - F2
     - Held in reset, each kit flip-flop still draws about 0.6 uA on its clock pin at
       32 MHz, 8 to 9 uA in all, so an off-current check with the clock running fails.
     - serious
     - The whole run stops the clock in its off window; the clock-running figure is
       stated, not gated.
     - Covered now: the ``powerdown`` bench prints ``pd_current_clk_ua`` (5.6 to 12.3 uA
       in the run of e156074) beside the gated ``pd_current_ua``; the whole run's two off
       windows stop the clock and judge the supply current in ``whole_modes`` at the four
       corners (0.009 to 0.43 uA) and at ff, 1.08 V, 105 C against the plan's 10 uA
       (4.04 uA, ``doc/crossings.rst``).
   * - F3
     - GAIN edges with the tone held on through the settling would add 20 to 30 min a
       whole run; the new benches with bursts still add about 97 CPU-min.
     - serious
     - Tone bursts in short benches; the whole run keeps one EN cycle with the tone off
       and one GAIN edge with two bursts; every new run's ms a point in the CPU table.
     - Covered now. Power-down: the ``powerdown`` bench takes two 10.25 ns bursts
       and long steps while off; the whole run keeps the tone off in its off windows and
       on only for one wake burst around a 25 ns gain window (run of e156074). Gain step:
       the ``gainstep`` bench times both edges from bursts at the edge + 0.1 us, + 0.2 us
       and + 1 us with the tone off between them (11 927 points, 27 ms a point), and the
       whole run keeps one GAIN edge with two bursts (39 409 points a run against 35 378);
       README's CPU table from the clean-clone run of 2519bae. CI's 30 minutes are still
       missed (48.6 and 53.4 minutes in the runs of 2519bae and 013c1b3), on the pending
       list as ``cpu_budget``.
   * - F4
     - M3 of three fingers alone gives about 4 % sigma of the core current; bringing the
       reference to 2 % at M1's density needs K = 16 and 9 times the area, and more area
       slows the reference's release from a held zero toward the 2 us wake-up row.
     - serious
     - Sigma budget written (E3); M3 of six fingers; pair at L = 1 um, K = 16, PMOS units
       of 4/1 um; the hold release at the four corners kept in the design note (0.35,
       0.39, 0.55, 0.26 us to 98 % at tt, ss_hot, ss_cold, ff_cold, faster than before);
       an EN-edge kick of 0.34 pF into NA and PB.
     - Covered now: ``core_current_mismatch``, ``power_mismatch_budget``, the startup
       rows and ``wake`` at the four corners (0.570 us at ss_cold, the slowest, in the run
       of e156074) and the crossings (0.570 us at ss, 1.08 V, -40 C).
   * - F5
     - em_ratio at M1's typical 3.2 mA would pass a feed that is 1.6 to 1.8 times over the
       kit's limits at ff_cold and in replica mode; the gain step's steering feed to VDD
       is not on the list.
     - moderate
     - Each path is judged at its greatest current over the corners and crossings, printed
       beside its ratio: S with the replica's 8/60 share, DM and D at the core's whole
       current; the steering feed joins with the gain step.
     - Covered now: ``em_ratio`` with ``em_current_s_ma``, ``em_current_dm_ma``,
       ``em_current_d_ma`` and, with the gain step, ``em_current_steer_ma``: the steering
       feed (VDD to M2S) judged at 4.5 mA, three quarters of the 6.0 mA bound on M1's
       path (``em_ratio_steer`` 0.579, the worst of all paths 0.874 on DM), and its
       resistance as ``rf_steer_ohm`` (0.533 ohm), in the run of 013c1b3.
   * - G1
     - The replica's own branch (RDM and RD: 0.3 um Metal4 tracks, single cuts at their
       risers) carries up to about 0.8 mA in replica mode at ff_cold against the tech LEF's
       0.6 mA a track and 0.4 mA a cut.
     - moderate
     - Tracks of 0.8 um, 0.8 um straps and risers with 2 x 2 cuts of Via2 and Via3; the
       rule script judges the branch at 0.8 mA (8/60 of the 6.0 mA bound on M1's path).
     - Covered now: ``em_ratio_replica`` in ``signoff/lna_core.toml``, 0.572 (2.000 on
       the GDS before the fix), with known-answer tests in ``tests/test_layout_rules.py``
       and ``tests/test_feed_resistance.py``.
   * - G2
     - The current-density rows' DC currents (6.8 mA on S, 6.0 on DM and D) were typed in
       from the crossings of 6743959; the power-down and gain-step changes could move them.
     - minor
     - Rechecked against a new crossings record, cited beside ``--current``.
     - Covered now: ``make crossings`` at e0d5db3 (129 values, none missed,
       ``doc/crossings.rst``): the greatest supply current is 5.21 mA at ff, 1.32 V, 105 C,
       within the 6.0 mA bound; STEER's 4.5 mA covers three quarters of it (3.9 mA). No
       bound moved.
   * - G3
     - The same code took 25.5 min and 127.2 CPU-min on one machine against 20.6 and 105.9
       on another; the power-down, gain-step and esd benches add more.
     - moderate
     - CI held to 25 minutes on the developer's machine: the tone benches under the
       trapezoidal rule (about 19 points a period where gear took 44 and still damped the
       tone), the whole run's gain windows of 25 periods, its wake-up burst at EN + 1 us
       and a 2 ns step limit, the startup bench's 100 ns limit where nothing moves, the
       model's detector run under the trapezoidal rule, and the tests and both sign-off
       runs side by side. Every new run's ms a point is in the README's CPU table.
     - Partly covered: ``tests/test_tone_integration.py`` bounds each tone bench's
       integration on a known network; the clean-clone CI runs of 4a2fd48 (25.4 min,
       119.4 CPU-min) and of ef9b96a (25.1 min, 120.8 CPU-min; benches 120 CPU-min against
       252; README, Run time). The 25 minutes are missed by 6 s and 22 s: open, with
       ``cpu_budget`` on the pending list.
   * - G4
     - The whole run at ss, 1.32 V, -40 C reads the detector reference at +9.9 % of its
       final current 250 ns after DET_EN against the 10 % check (+4.6 % at tt).
     - minor
     - Traced to its cause: the check reads the supply current less the core's, which holds
       the control logic, whose wait counter counts through exactly that window. The
       reference alone (hand decks, core and bias with DET_EN stepped) reads -0.04 % there,
       -0.29 % at tt and -2.08 % at ss_cold; the logic alone adds +3.35 uA (+10.3 %),
       +3.20 uA (+5.1 %) and +2.63 uA (+8.5 %). A kick that does not grow with the supply
       would not change the figure.
     - Open: the crossing joins the crossings' whole runs (``whole_detref``, +9.95 % in
       the record of e0d5db3, met by 0.05 %); a check that separates the logic's current
       from the reference's is not built. On the pending list as ``detref_margin``.
   * - H1
     - The draft's row, the pair's rectified DC at +3 dBm, is pA to tens of nA under 8.9 mA
       of RF current, and CB's recharge flows at about 1 uA for 50 to 80 ns; the kit's two
       subcircuits both take (VDD, PAD, VSS), and in another order the substrate diode
       becomes the pin's VSS diode while S11, NF and power still pass.
     - serious
     - Rows at DC, the port order checked against the kit's ``sg13g2_esd.lib``
       (``design/lna_esd.sp``), rectification in the records.
     - Covered now: ``esd_clamp`` (at most 0.940 V at ss_cold and ff_cold against 1.2 V;
       the pair left out of a local copy of the top read 1e9 V) and ``gate_shift`` (at
       most 0.0013 mV) at the four corners. A pair at G wired in another order reads 2.0 mV
       at tt and 6.3 mV at ss_hot (hand runs), so the 5 mV row catches that slip at the hot
       corner only (``doc/design_notes.rst``).
   * - H2
     - Strong tones overstress M1 before the pair conducts; in power-down G swings about
       twice the source EMF and V_GD passes 1.65 V between -8 and -1 dBm.
     - serious
     - Records against available power in high gain, low gain and power-down at the four
       locked corners: the pairs' 1 uA onset and M1's peak V_GS and V_GD on the schematic
       core; the datasheet's maximum RF input is the lowest.
     - Covered now (records outside CI): ``records/esd_maxin.csv`` (``make esd-records``,
       runs at 6ddbfb3, the retuned input): -0.9 to -0.5 dBm in high gain, -1.0 to +0.9 dBm
       in low gain, -6.3 to -2.9 dBm in power-down (GAIN low there), in the datasheet's
       RF input protection section. With EN = 1 the secondary at G conducts about where
       V_GS reaches 1.65 V; in power-down the rectified current comes first except at
       ff_cold, where V_GD reaches 1.65 V at -3.3 dBm.
   * - H3
     - During an HBM pulse G's only DC path is RG into a 2 pF node, so CB and Ct put 0.75
       to 0.9 of the pin's voltage across M1's gate; the primary drops about 11 V in its
       series resistance at 1.33 A.
     - serious
     - A secondary 2 kV pair at G from the start (``XESD2``), its capacitance counted in
       Ct (Cext 135 to 82 fF); the HBM record compares with and without it.
     - Partly covered: the secondary and ``gate_shift``. Open: the HBM record's command
       bench (``records/lna_records.toml``, ``hbm``) stops with "timestep too small" about
       0.2 ns into the pulse inside the kit's ``sg13g2_IOPadVdd`` clamp (without the clamp
       the deck runs); no HBM figure is recorded, the datasheet says so, and
       ``hbm_record`` is on the pending list.
   * - H4
     - The retune moves the typical pin ratio baked into the test mode's calibration pair,
       and ``design/testmode_cal.json`` named no files, so every test-mode point would
       shift silently.
     - moderate
     - ``make calibrate`` after the retune; the calibration names the digests of its
       files, and the testmode post prints no ``gain_error_db`` once one has changed.
     - Covered now: the calibration of 84e249a names the design files, the drawing, the
       logic's RTL and the testmode deck; unit tests of the missing-digest, changed-file
       and missing-file cases (``tests/test_rfmeas.py``); the whole run's inferred-gain
       check fails as a mode fault on a stale pair.
   * - H5
     - The sizing script models the source as 50 ohm plus series losses: the pair's 6 to
       8 ohm as series loss adds 0.12 to 0.16 to F, and the pin's capacitance in Ct lowers
       Lg by 1.4 to 1.8 nH.
     - moderate
     - The pin as an admittance ahead of CB, jwC_pin + sum((wC_d)^2 r_s); G's pair in Ct.
     - Covered now: ``tests/test_lna_size.py``: +100 fF at the pin raises Lg by 0.255 nH
       (0.25 +- 0.03) and F by 0.0003 with lossless inductors (under 0.001); with the
       script's Q = 10 inductors F rises by about 0.012, the added 0.25 nH's own loss,
       which a further test checks against that loss.
   * - J1
     - Datasheet: off current "well under 1 uA" holds at locked corners only (4.6 uA at
       ff, 105 C); detector "5 ns" omits the follower's gate.
     - minor
     - Narrowed to the runs' figures.
     - Runs of ef9b96a, e0d5db3; model/lna.va's fit (14 ns).
