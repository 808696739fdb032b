Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each
finding below came with a failing case; the table keeps the case, its severity, the fix
and the test or run that covers it. Findings R1 to R9 are from the first review of the
plan, T1 and T2 from a second review of the plan and the specification. "Covered now"
means the test or run exists in this repository and runs in CI; "later" names the step
of the work that brings it.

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
     - The source resistor is ``noisy=0`` and F = 1 + onoise^2 / (4 k T0 R_s |H|^2).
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
     - Covered now: the CPU table in ``README.md``. The whole run took 241 CPU-min and
       40.6 min on 8 cores, past the 180 CPU-min target, because the logic's 562
       transistors cost 10 to 20 ms a time point; listed as ``cpu_budget``.
   * - R8
     - With one small M3 finger, core current sigma is 8 to 12 % and one of 8 samples
       exceeds 5.3 mW with probability 0.23 to 0.59.
     - moderate
     - Core near 3.2 mA at tt, M3 of three of M1's fingers with N = 20.
     - Covered now: ``power_mismatch`` (8 fixed-seed samples at tt).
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
     - Hand runs only; the crossings with the process and supply corners are not run
       and CI has no such corners yet: listed in ``signoff/pending`` as
       ``testmode_res_cap``.
