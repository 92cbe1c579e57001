Plan review
===========

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the specification, the plan and the locked limits. They
worked by reading the kit's model cards and Liberty files and by arithmetic,
one with a small random-phase cascade of ideal two-ports, and ran no circuit
simulation. Each finding below came with a failing case. The plan was then
corrected, and the last column names the test or run that covers the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Only the RMS phase error was to be judged after extraction. 4 fF more
       than the wire estimate on the low-pass shunt node of bank180 lifts the
       180 degree step to 188.8 degrees at the worst corner, while a schematic
       run passes.
     - Serious
     - The lock of the drawn core holds all seven rows and both stretch rows.
     - ``signoff run signoff/core.toml``: DRC and LVS of the five banks and
       every row at five corners on the extracted banks. The same rows run
       in signoff/islaps.toml on the extracted banks.
   * - R2
     - Stages matched to 12 dB (ends) and 10 dB (inner) gave 7.0 dB at the
       output port in a worst-phase case, and a median of 5.7 dB in a
       random-phase cascade.
     - Serious
     - Each stage, in both states, has -20 dB match at 60 GHz and -19 dB (end
       stages) or -17 dB (inner stages) across the band. Port return loss is
       taken from the cascade.
     - ``make stages`` prints each stage's match in both states at typical;
       rows return_loss_in and return_loss_out at five corners. On the
       extracted banks stage180 and stage90 miss the stage target (see the
       design failures), which stays listed as ``stage_match``.
   * - R3
     - A reflection product of 0.1 between stages swings a bit by up to 5.7
       degrees, which alone gives 8.2 degrees RMS.
     - Serious
     - The -20 dB stage match of R2, and an interaction share of 0.7 degree.
     - The model bench prints interaction_deg, the RMS phase error of the
       whole circuit less that of the isolated stage steps, at five corners
       in every CI run; row rms_phase_error at five corners.
   * - R4
     - Corners pairing high Ron with high capacitance hid the shunt-switch
       resistance. The crossing ss, 85 C, 1.08 V with low capacitance gave 8.3
       to 11.9 degrees RMS at x = 0.2 to 0.35.
     - Serious
     - Capacitors are crossed against transistors in the locked corners. The
       phase-state shunt branches keep x = w Ron C at 0.05 or keep the switch
       out of the phase state.
     - States rows at slow_hot and fast_cold in every CI run.
   * - R5
     - Switch loss, 14.2 of the 15.8 dB stage budget, scales with Ron, so the
       slow_hot loss reached 23.9 to 24.6 dB against 24.
     - Serious
     - 14.5 dB worst-state loss at typical, smaller loss steps, each stage
       budgeted at slow_hot with its switch loss times 1.6.
     - Rows worst_loss and rms_gain_error at slow_hot in every CI run.
   * - R6
     - Gate tunnelling of 0.44 to 0.86 nW per um2 made the planned 150 um2 of
       on-gate draw 66 to 129 nW against 50.
     - Serious
     - At most 55 um2 of switch gate held on in any word.
     - The power bench over all 32 words, row static_power.
   * - M1
     - Gate time constants of 1.2 to 2 ns left the gates at 76 to 85 percent
       when 3 ns words were read.
     - Minor
     - Gate time constant 0.8 ns or less, each word held 5 time constants.
     - The switching bench prints settle_ns.
   * - M2
     - A state at 359.9 degrees in one result and 0.1 in another added 360
       degrees to the model agreement.
     - Minor
     - Each difference is wrapped into (-180, 180].
     - tests/test_reduction.py, test_wrap_of_a_difference, and
       the agreement of a known offset in tests/test_model.py.
   * - M3
     - The CPU estimate left out the layout checks and extracted runs.
     - Minor
     - Recounted at 40 to 50 CPU-minutes, 15 to 20 minutes on 8 cores.
     - The CI wall time printed by .ci/run.
   * - M4
     - The worst-corner phase budget left out the typical residual.
     - Minor
     - The budget lists every term, with 0.5 degree for the typical residual.
     - Row rms_phase_error at typical.

What held: the figure definitions and their wraps, the mean-square and
gain-error formulas, the capacitor-corner shifts, the hybrid stage's flatness
between capacitor corners, the line impedance, the inverter leakage, the rppd
corners, the negligible cap_cmim mismatch, and the cascade of stage two-ports.

Second review
-------------

A second review of the plan, also by reading and arithmetic alone, found one
more case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The inductance of the wiring inside the banks is in no netlist, because
       the wire estimates are capacitors and Magic extracts no inductance. A
       40 um path (13 pH) from a 53 fF Pi capacitor to ground raises its
       susceptance by 11 percent and moves the 90 degree bit by 6.4 degrees,
       which could pass an extracted run at about 7 degrees RMS while the
       silicon shows about 10.
     - Serious
     - Every bank RF port reaches its stage node through a lead, and every
       shunt branch returns to ground through its own bank port and a strap,
       all as coils at the stage level, so they stay in the extracted runs.
       Their lengths are taken from the drawn banks: the path inside the bank
       to the port, plus 20 um to the coils or the ground frame (22 to 32 um,
       7.3 to 10.6 pH).
     - The project's own row rms_phase_error_long_straps, with every strap 1.5
       times its drawn length, at five corners on the extracted banks.

Review of the first cut
-----------------------

The first cut was run on a clean clone with the project's own benches, on
copies changed as each case states and then thrown away.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ff, -40 C, 1.32 V with low resistance and low capacitance gave 4.68
       degrees RMS against 2.00 at the worst of the four corners, because the
       small bits offset the capacitor corner against the switch corner and
       this crossing aligns them.
     - Serious
     - A fifth locked corner, fast_cold_cap_low. The other crossings that
       the ranges allow are run once outside CI.
     - Every row at fast_cold_cap_low in every CI run; ``make crossings``,
       recorded in the design notes.
   * - C2
     - 3 fF more on every bank node gave 12.5 to 15.6 degrees RMS. stage90
       moved 22 degrees, about 6 degrees per fF on its tap nodes.
     - Serious
     - stage90 reworked with drain coils on its taps (1.95 degrees for 1 fF
       on every bank port, extracted), and every stage retuned on the extracted banks.
     - The project's own row rms_phase_error_bank_load, 1 fF more on every
       bank port, at five corners.
   * - C3
     - 0.39 degree RMS at 60 GHz but 8.4 and 8.6 degrees at the band edges.
       stage90 alone spanned 81.8 to 104.6 degrees.
     - Minor
     - No row binds outside 60 GHz. Three reworks of stage90 did not reach
       84 to 96 degrees with the kit's switch (see the design failures).
     - Stretch row rms_phase_error_band, printed at every corner; the
       stage90 band stays listed as ``stage90_band``.
   * - C4
     - The reduction refuses a Touchstone file written in GHz, so measured
       data can't be reduced.
     - Minor
     - The reader takes any two-port that scikit-rf reads (Hz to GHz, RI, MA
       or DB, any reference, renormalised to 50 ohm) and picks the band's
       points from a denser sweep. It still refuses short rows, values that
       aren't finite and a sweep without every point of the band.
     - tests/test_reduction.py, test_measured_file_reduces_like_a_simulated_one
       (GHz and DB, MHz and MA, kHz and RI against the known delay line) and
       the refusal of a short sweep and of Y-parameters.
