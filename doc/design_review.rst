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

Review of the drawn core
------------------------

The drawn core, which met every locked row at five corners on the extracted
banks, was run again on copies of the project changed as each case states, and
the copies were thrown away. The review asked whether the steps hold across
57 to 64 GHz and under the tolerances of silicon, not only at 60 GHz.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The steps held only near 60 GHz. The small bits' lags fell with
       frequency (the 11.25 degree bit 14.1 degrees at 57 GHz and 9.4 at
       64 GHz) because their drain resonances sat inside the band, and
       stage90 rose 2.6 times as fast as a delay line. The RMS phase error
       at the worst point of the band was 10.7 degrees at typical and 15.2
       at fast_cold_cap_low.
     - Serious
     - Every drain and reference-state resonance is to sit outside the band,
       and each plain bit is to rise no faster than 1.25 times a delay line.
       We redrew the small banks and stage90 and retuned every coil on the
       extracted banks; the design notes give each bit's step over the band
       and what still misses.
     - Row rms_phase_error_band_limit (10 degrees, every corner), stretch
       rows rms_phase_error_band (8) and rms_phase_error_band_typ_stretch
       (6, typical); the stages table of the design notes.
   * - D2
     - No row held a coil tolerance. Every coil 5 percent low gave 9.31
       degrees and 8.06 dB input return loss at fast_cold_cap_low, and the
       drain coils alone 5 percent low gave 10.95 degrees.
     - Serious
     - A coil_scale parameter multiplies the inductance and the series
       resistance of every coil together, and the coils are tuned against
       both ends of the tolerance.
     - Rows rms_phase_error_coil_low and rms_phase_error_coil_high (8
       degrees) and return_loss_in_coil_low, return_loss_out_coil_low,
       return_loss_in_coil_high and return_loss_out_coil_high (8 dB), every
       corner.
   * - D3
     - The margin for extraction was about 1.5 fF: 1.5, 2 and 3 fF more on
       every bank port at slow_hot gave 7.88, 9.10 and 11.23 degrees. The
       coils had no capacitance of their own, and the leads had lengths from
       no drawing.
     - Serious
     - Each coil carries a capacitance at each end from the footprint of its
       TopMetal2 loop, and every lead and strap length comes from a floorplan
       of the whole shifter drawn to scale.
     - Row rms_phase_error_bank_load_2 (2 fF more on every bank port, every
       corner); ``make floorplan`` and its check that the stage netlists hold
       the floorplan's lengths.
   * - D4
     - The coils had no temperature term. Their resistance 23 percent higher,
       as the top metal is at 85 C, gave 5.40 degrees, 13.8 dB worst loss and
       7.98 degrees on the 1 fF row at slow_hot.
     - Serious
     - Q is 15 at 27 C and the series resistance of every coil, wire and line
       section follows the first-order temperature coefficient of its top
       metal from the SG13G2 Process Specification, section 2.13.
     - Every row at slow_hot (85 C) in every CI run.
   * - D5
     - Mirrored nodes were not mirrors: bank11's n1 carried 3.12 fF of wiring
       and n2 1.88, with a DC-return resistor end on n1 only; bank45's middle
       node sat off the axis; two ground pins 1.2 um apart were modelled as
       independent straps although both carry current together. MIM sides on
       odd 5 nm steps were drawn 5 nm larger.
     - Serious
     - One DC return per node, the middle node of bank45 on the axis, one
       ground port per small bank with one strap that carries every shunt
       current, and every MIM side on the 10 nm grid.
     - The extracted per-node capacitance in the design notes, DRC and LVS of
       every bank in ``signoff run signoff/core.toml``, and the rows above.
   * - D6
     - Five slips left all 60 tests green: return_loss_out computed from S11,
       the cascade applied in reverse, a swapped bit map in the isolated
       prediction, a sign slip in the loss step and a dropped check of row
       length.
     - Serious
     - Test cases with S22 unlike S11, a cascade whose first element is
       asymmetric, the bit map of the isolated prediction written out in its
       test, and a truncated row that keeps its frequency.
     - ``make slips`` (tests/slips/run.sh) applies each slip to a copy of the
       project and fails unless a test fails; it runs in ``make test``.
   * - D7
     - The model row could not fail on a wrong model. Its agreement of 0.016
       degrees is a cascade of the same linear netlists; the stages in
       reverse gave 0.17 degrees and stage180 swapped with stage11 gave 1.27,
       both within the 1.5 degree limit.
     - Minor
     - A project row at 0.1 degree, the worst loss and both return losses of
       the model printed beside the transistors', and the README and the
       datasheet say that the agreement checks the cascade and that
       interaction_deg is what the model adds.
     - Row model_agreement_tight at typical; the model bench prints
       transistor_worst_loss_db and the two transistor return losses with
       their differences.

Review of the flat-steps landing
--------------------------------

The landing of the flat-steps rework was run on a clean clone and read as
netlists, floorplan and code, and its cases were run on copies of the project
changed as each case states.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The stage netlists left out the traces that join coil terminals at the
       floorplan's junctions, 30 of them and about 1 mm in all. Added as
       wires, they gave 20.1 degrees RMS at typical, 26.5 at fast_cold and
       13.5 at slow_hot, 36.7 to 41.0 degrees over the band and 3.7 to
       6.6 dB output return loss. stage45's outer arm sat behind 127 um of
       trace.
     - Serious
     - Every trace of the floorplan is a wire of its stage netlist between
       nodes of its own. The loops are placed by hand from a table at their
       junctions, a coil's value is its loop and stubs with its traces apart,
       stage11's outer arms are their traces alone, and every stage was
       retuned on the whole.
     - ``python -m islaps.floorplan --check`` in ``make test``, which fails on
       a trace that a netlist lacks or holds more than 1 um off; the slip
       junction_trace in ``make slips``; every row of both configurations on
       the full netlists.
   * - L2
     - stage90's resonances sat next to the band. Its 55 um tap trace in
       series with the 82 pH drain coil moved the step from 89.4 to 113.2
       degrees at typical, and its reference state resonated at 66 GHz, so
       the step spread 79.8 to 106.7 degrees.
     - Serious
     - The tap resonance lies above 85 GHz at every corner and the
       reference-state resonance at 60.9 GHz at typical, with larger Pi
       capacitors and shunt switches. The step still spreads 81.5 to
       106.2 degrees, which stays open with its attempts.
     - The stages table and the resonance table of the design notes; the
       band row and stage90_band in signoff/pending.
   * - L3
     - The states were not monotonic: state 16 lagged state 15 by 3.1
       degrees less at 60 GHz at fast_cold, and over the band the least step
       was -6.2 degrees at typical and -14.0 at fast_cold.
     - Serious
     - The 180 degree bit is centred near 182 degrees and held nearly flat,
       and the plain bits were retuned so that the least step at 60 GHz is
       6.1 degrees or more at every corner.
     - Row monotonic_states (every corner) and the stretch row
       monotonic_states_band, printed by the states bench with the pair and
       the frequency.
   * - L4
     - CI took 145 CPU-minutes, of which the switching bench took 19.5 a
       corner, so a machine of 2 cores could not finish within two hours
       once the register was added.
     - Serious
     - The switching bench turns its tone on only at the end of each hold
       and takes settling from the gate nodes (2.2 CPU-minutes a corner at
       typ), the states bench sets each word on the pin sources, and .ci/run
       prints its user and system time.
     - The CPU time that .ci/run prints, against 120 minutes.
   * - L5
     - Linearity had never been measured. Input P1dB at 60 GHz was +9.6 dBm
       at typical and +8.9 at slow_hot in word 0, set by stage180's
       input-side off switch.
     - Serious
     - A P1dB bench on word 0 with a row of at least 10 dBm at slow_hot,
       open until met, and ``make p1db`` for any corner.
     - Row p1db in every CI run; the five corners in the design notes.

Minor: ``make typ`` on a clean clone stopped at ``signoff sim``'s exit status
and never printed its tables (it now simulates only the nominal states and
prints whenever all 32 files were written, and CI runs it first); the
floorplan module was a placer of 1356 lines (it now reads a table, in about
730 lines); the wire model named no cross-section (wires and lines now take
Hammerstad and Jensen's formulas in coil.sp).

Review of the plan for the floorplanned shifter
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With delay-like plain bits state 15 lags 178.8 degrees at 64 GHz, so a
       180 degree bit tilted down by 6 to 8 degrees across the band falls
       below it, and at a high-capacitor corner state 15 reaches about 190
       degrees against the 186 of the bit's row.
     - Serious
     - No tilt: the 180 degree bit stays within 0.5 to 2.1 degrees over the
       band at the five corners, at 180.8 to 183.0 degrees.
     - Rows bit180_low and bit180_high, monotonic_states at every corner,
       and the stretch row monotonic_states_band.
   * - F2
     - Each branch of the hybrid stage depends on w^2 L C alone, so a fall of
       6 degrees across the band moves the bit by about 2.6 degrees at each
       capacitor corner, against the 0.5 of the capacitor budget.
     - Serious
     - The hybrid stage is held nearly flat and its level stays within 2.2
       degrees over the five corners.
     - Rows bit180_low and bit180_high at five corners; bit180_flat in
       signoff/pending where the spread passes 1 degree.
   * - F3
     - A window of 48 to 74 GHz for every resonance forbade stage90's
       matched reference state, whose shunt coils must resonate the Pi
       capacitors between about 57 and 63 GHz.
     - Serious
     - The window holds for drain resonances only, and stage90's
       reference-state resonance is centred near 60.9 GHz.
     - The resonance table of the design notes; stage_match and
       stage90_band in signoff/pending.
   * - F5
     - Windows of 1 ns and a final word of 4.5 ns cost 7 CPU-minutes a corner,
       a frame at a 0.5 ps step hours, and P1dB at five corners 18 more, so
       CI could not close within 120 CPU-minutes.
     - Serious
     - Tone windows of 0.4 ns with no step limit between them, words set on
       the pin sources, and P1dB at slow_hot in CI and at the other corners
       by ``make p1db``.
     - The CPU time that .ci/run prints.

Minor: the floorplan cut the Metal1 plane within 14 um of the axis, so its
8 um line was about 70 ohm against the 50 ohm model; the plane now stays under
every line and wire and the line is 17.4 um wide.
