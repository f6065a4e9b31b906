Design review
=============

The plan of tracyc was reviewed before design work began, and the plan was fixed as listed
below. A second reading of the fixed plan raised four further cases, and a review of the first
cut on transistors raised six more, which follow the first table. Each row names the run or
test in this project that covers it. Rows whose covering row is unmet say so, and that row stands
in the pending list.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A bottom plate of S2 on the internal ladder node n1 scales both lower bits against the
       MSB by about 0.17 LSB per fF, and the termination trim cannot undo it.
     - S2 has its bottom plate on node A and S1 on n0, so n1 carries top plates only, at most
       0.5 fF in all. The schematic core carries the estimated loads as ``cparasitic``.
     - The drawn core, whose extraction every bench simulates, and the ladder bench in
       ``signoff run signoff/core.toml`` (trim_reach). The extraction puts 18.6 fF on n1, 9.0 fF
       of it to vss, and S2 and the termination are sized from it. The dnl row on
       the model (linearity) is met at 0.474 LSB over 60 samples.
   * - 2
     - high
     - With 10 um units and 0.8 mV of decision offset, a fifth of the 20-sample seeds exceed
       the 0.6 LSB DNL limit.
     - Units of 12.5 um (234 fF), a decision offset sigma of at most 0.6 mV, and a trim per
       part with a range of at least +/-0.9 LSB in steps of at most 0.25 LSB.
     - The comparator bench over 30 samples (comparator_offset_sigma), the OTA offset bench
       over 30 samples (ota_offset_sigma, pending at 0.421 mV), and the ladder bench on the
       extracted core for the trim's range and its spread under mismatch (trim_reach,
       ladder_mismatch_sigma). The trim's steps are 0.24 to 0.32 LSB at tt, and the dnl row
       on the model (linearity) is met at 0.474 LSB over 60 samples; the decision offset
       stands at 0.421 mV (OTA) and 0.641 mV (comparator), and both parts' rows are in the
       pending list.
   * - 3
     - high
     - Wired like the ladder, the half-scale step on Cs1 converts +3.125 mV to 312, and
       decoding the inverted phase by negation overflows.
     - The step raises the output (P-side Cs1 plates to VREFN, N-side to VREFP), and
       DOUT = 64 D1 + 8 (7 - D2) + D3.
     - The convert bench on the four inputs (dc_error_typical, dc_error), and the logic bench
       against the model (logic_failures).
   * - 4
     - high
     - The large input pairs load each output with 1.6 to 2.1 pF in unity feedback, which
       takes a 65 degree design down to about 59 degrees.
     - The OTA is sized for 2.1 pF a side and 0.4 pF on node A, crossing at least 2.5 MHz.
     - The ota_loop bench, which closes the loop as the phase-1 sample does, through the
       extracted core's unity switch onto node A with the comparator on the outputs
       (ota_phase_margin, cmfb_phase_margin).
   * - 5
     - medium
     - An NMOS StrongARM pair within 0.5 pF cannot reach 0.6 mV of offset.
     - A PMOS input pair with at most 0.7 pF of input capacitance, carried into the OTA load.
     - The comparator bench, which prints the offset of each sample and the input
       capacitance.
   * - 6
     - medium
     - Three cycles a bit in the phase 2 search settle a 0.8 V step only to 9 to 12 mV.
     - Five cycles a bit in phase 2, four in phase 3, a 22-cycle phase 1 sample.
     - The controller schedule, and the convert bench, which prints the differential output at
       every strobe, and the model's settling term from the OTA's unity-gain frequency
       (model_agreement).
   * - 7
     - medium
     - Measured against the ideal 8 r, the OTA's finite gain alone fails residue_settling.
     - The figure is the output 8 us after the transfer starts less the same run's output
       40 us after it.
     - The settle bench on the extracted core (residue_settling).
   * - 8
     - medium
     - The ladder nodes n0 and n1 touch only capacitors, so the operating point is singular.
     - Minimum switches tie n0 and n1 to VCM at every ladder reset.
     - The convert bench at each corner, which starts from zero charge in reset, so that the
       ladder nodes take their charge only from the reset switches, and the conversion after a
       reset in the phase 2 search (dc_error_after_reset).
   * - 9
     - medium
     - A budget of 40 CI minutes with a start-up in every conversion and no trim time.
     - Conversions start in reset rather than from a supply ramp, take at most 6 CPU
       minutes, and CI aims at 30 minutes on 8 cores.
     - The run times recorded in the README.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A trim code picked again at every corner hides up to 0.9 LSB of drift of code 255 from
       the dnl and dc_error rows, while the product is trimmed once.
     - The code is picked once for each process corner and mismatch sample at 27 C and
       3.3 V, and kept for the runs at that corner's own temperature and supply.
     - The trim procedure on the model in the convert and linearity benches (dc_error,
       model_agreement, dnl).
   * - 2
     - medium
     - Trimming the width of code 255 also trims out the decision offset and can push codes
       63, 191, 319 and 447 of a good part to -0.61 LSB.
     - The procedure trims the distance between the lower edge of code 255 and the upper
       edge of code 256 to two LSB, from which the decision offset drops out.
     - ``tools/trim.py`` and its tests, and the linearity bench (dnl).
   * - 3
     - high
     - A 60 um route to n1 in the planned array adds about 3 fF, six times the 0.5 fF
       budget, and leaves codes 127 and 383 0.47 LSB narrow after trim.
     - S2 is made larger than 2 Cu by the extracted load on n1, and the n1 units and their
       reset switch are placed together.
     - The drawn core: the n1 units and their reset switch sit in the centre cross, S2 is
       sized from the extraction, and trim_reach holds the best trim code to 0.2 LSB at every
       corner (``signoff run signoff/core.toml``). After trim, codes 127 and 383 still carry
       the worst DNL in the linearity bench, and the dnl row stands in the pending list; the
       design notes (Capacitor core) give the cause.
   * - 4
     - medium
     - No run lets VDD sag during a conversion, so a slow recovery of bias, CMFB or offset
       would pass every row.
     - A conversion on transistors in which VDD falls from 3.6 V to 3.0 V during the phase 2
       transfer and search, held to the dc_error limit.
     - The convert_sag bench and the project's row dc_error_supply_sag.

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 10
     - high
     - The ladder bench and the converter disagreed by about 0.5 LSB on the width of code
       255, and the termination had been sized to the converter without a cause.
     - The cause was the bench's charge integration across nanosecond switch edges. The bench
       now reads the charges from node A's voltage, resets at mid scale, weighs Cf, the Cs1
       step and Cs1 + Cs7, and gives the width as the converter defines it.
     - The ladder bench in ``signoff run signoff/core.toml`` (trim_reach,
       ladder_mismatch_sigma); the comparison with the converter's strobe voltages is in the
       design notes.
   * - 11
     - medium
     - At ff, 105 C and 3.0 V the ota_open_loop bench printed no figure, because the CMFB's
       tail-gate offset still moved 0.9 mV in 4 us at 60 us.
     - The CMFB had settled, and the bench's integration let the charge on its sense
       capacitors drift; both OTA benches set ``chgtol`` below the charge of a millivolt there.
     - ``make crossings`` (``doc/crossings.md``), and the rows ota_dc_gain_range_ends and
       ota_phase_margin_range_ends at the ends of the temperature and supply ranges.
   * - 12
     - medium
     - Every conversion in CI is the first after reset.
     - Two project rows at tt: a conversion after one of the negative full scale, and a
       conversion after a reset of three cycles in the phase 2 search.
     - dc_error_after_full_scale and dc_error_after_reset (convert_pair and convert_cut).
   * - 13
     - medium
     - RST_N is released asynchronously into registers on both clock edges.
     - A reset synchroniser with asynchronous assertion and synchronous release.
     - ``rtl/tracyc_reset_sync.sv``, the logic bench's reset test (logic_reset_unknowns) and
       the flow's timing (flow_setup_slack, flow_hold_slack).
   * - 14
     - medium
     - The comparator's offset sigma is 0.65 mV against the plan's 0.5 mV, the OTA's offset
       was not measured, and the trim steps missed the plan's 0.25 LSB.
     - The OTA's offset over 30 samples, a row on the drawn core's best trim, and the dnl row
       on the model to decide whether the comparator must grow.
     - ota_offset_sigma (0.421 mV against 0.35 mV, pending), trim_reach and
       ladder_mismatch_sigma, and the dnl row on the model, which is met at 0.474 LSB over 60
       samples with the comparator as it is.
   * - 15
     - low
     - The ladder and level_up benches ran in no row.
     - The ladder bench feeds the core's rows, and the level shifter runs at the crossings.
     - ``signoff run signoff/core.toml``, and ``make crossings``.

Findings on the model against the drawn converter
--------------------------------------------------

A review converted inputs beside the lower edges of codes 255 and 383 on transistors and traced
one conversion on the extracted core and on the schematic against the model's equations, and a
second reading checked the plan's fix by hand. Their findings are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 27
     - high
     - The drawn converter's held residue rose by 4.46 mV during the residue sample, because
       node A took 3.23 fF from Cs7's left plates and 0.68 fF from Cs1's, and Cs left node A at
       the edge that ended the last strobe; codes 255 and 383 were 1.6 and 1.9 LSB wide on
       transistors with no mismatch.
     - The core routes node A away from every net that moves during a hold, under vss shields
       (0.517 fF in all, 0.07 fF from the Cs left plates), and the schedule keeps Cs on node A
       for a cycle after each search.
     - The trace row on the convert bench (trace), 0.083, 0.071 and 0.105 LSB at tt, slow_cold
       and fast_hot, pending; the logic bench's checks of the schedule (logic_failures);
       ``make edges``, where 15 of 18 transistor edges lie within 0.1 LSB of the model's and
       all within 0.2 LSB.
   * - 28
     - high
     - A read at 1.4 to 1.6 V differential carries the OTA's gain compression, which the
       model's small-signal gain does not.
     - The trace counts only reads within 0.8 V, the two residues always; the transfer bench
       reads each phase input at the code that brings the output within 0.4 V.
     - ``tools/trace.py`` and its tests; the transfer bench.
   * - 29
     - high
     - The ladder bench weighed the levels with Cs7's right plates on node A, where phase 1 has
       them on VCM.
     - The ladder bench weighs the levels, Cf and Cs1's step in both arrangements, and the
       model takes each in its own phases; code 255's upper edge comes from the phase-1
       arrangement.
     - The ladder bench in ``signoff run signoff/core.toml`` (trim_reach,
       ladder_mismatch_sigma) and the trace row's phase-1 reads.
   * - 30
     - medium
     - Reads taken at the same absolute times in a noisy model land early in a step.
     - Eleven reads by cycle and edge from the model without noise; a decision that differs
       before a read leaves the figure out.
     - ``tools/trace.py`` and its tests, and the model's trace test.
   * - 31
     - medium
     - One set of transfer terms serves neither residue path.
     - A transfer bench runs both paths with the OTA in the loop and gives each path's sample
       and transfer gain and offset as charge ratios.
     - The transfer bench, ``model/transfer.py`` and its tests, and the trace row.
   * - 32
     - medium
     - A transfer bench run for every mismatch sample would take CI past its time.
     - The plan's split, one run without mismatch for each corner, needs a result shared
       between runs, which the sign-off does not allow, so it costs as much as a run on the
       sample; on three samples at tt it missed the sample's own bench by up to 0.052 LSB
       (``make split``). Each run takes the bench on its own corner and sample.
     - The CI time in the README.

Findings on the trimmed converter and the trim repair plan
----------------------------------------------------------

A review of the trimmed converter read the drawn core, the ladder bench at every trim code and
the linearity runs' parameter files, and converted inputs that the project's benches do not
hold; a second reading checked the plan's trim repair and its section on slew detection. Their
findings keep the review's numbers. Findings 22 to 24 and 26 concern the slew detection and the
20 kS/s mode, which are not built yet; the plan was fixed for them, and their rows come with
that work.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 16
     - high
     - On the drawn core trim bits 1 and 2 did not act as loads on n0: trim plate 1 took
       1.10 fF from bit 1's plate, and the code that centred code 255 left the other phase-1
       steps up to 0.33 LSB off.
     - Transmission gates for the trim switches, vss columns between trim plate 1's column and
       plate 1's and between trim plate 0's and node A's, the plates of different bits apart,
       and new trim and termination sizes.
     - The ladder bench's seven step errors of every trim code: each trim bit moves the step
       from code 1 to 2 by +0.42 to +0.43 and the bit-0 steps by -0.69 to -0.73 times its move
       of code 255 (``signoff run signoff/core.toml``, tt); the core row trimmed_step_error; the
       dnl row.
   * - 17
     - medium
     - The dnl figure came from a ramp of LSB/16 steps with noise in every decision.
     - Static DNL from the lower edge of every code of the noise-free model, bisected to
       LSB/128.
     - ``tests/test_model.py`` (edges of the ideal model within 0.01 LSB, a moved threshold in
       both directions, codes beyond the ramp counted as missing) and the dnl row.
   * - 18
     - medium
     - At slow_cold's -40 C and 3.0 V bit 0 weighed up to 0.2 LSB more with bit 1 high than at
       27 C.
     - The nmos that shorts a clear trim plate to n0 opened as n0 rose at the upper codes; both
       trim switches are now transmission gates.
     - The core row trimmed_step_error at every corner; the two bit-0 steps now differ by
       0.012 LSB at slow_cold at the code picked there.
   * - 19
     - medium
     - The planted S2 fault was caught on the ladder bench's core row, not on a figure of the
       model.
     - The fault's command runs the linearity bench at tt on two samples, the fewest on which
       ``signoff sim`` judges the dnl row, and codes beyond the ramp count as missing.
     - The fault s2_unit_dropped of ``signoff run signoff/tracyc.toml``, which misses dnl at
       57 LSB.
   * - 20
     - medium
     - ss transistors with bcs passives at -40 C and 3.0 V ran only outside CI.
     - A configuration of the project's own, ``signoff/ota_corners.toml``, with that corner.
     - Its rows ota_phase_margin_slow_bcs (69.63 deg) and cmfb_phase_margin_slow_bcs
       (103.68 deg), in CI.
   * - 21
     - low
     - -1003.125 mV at slow_cold converted to 96 on transistors and 95 on the model.
     - Traced once the ladder was repaired.
     - ``signoff sim signoff/tracyc.toml convert --corner slow_cold --at vin_mv=-1003.125``:
       95 on both, and the phase-1 read after bit 0's trial 0.15 mV apart (trace 0.085 LSB).
       The old core was not converted again, so the repair is not shown to be the cause.
   * - 22
     - high
     - Boosting the OTA's tail alone fights the first-stage CMFB.
     - In the plan: the tail is boosted with the first-stage loads, and the second-stage sink
       with its sources.
     - Not built yet.
   * - 23
     - high
     - At 2 MHz the phase-2 bit-1 and bit-0 trials settle to 8.7 and 6.9 mV at the strobe.
     - Bit 2 of phases 2 and 3 strobed at once after the transfer, its cycles given to bits 1
       and 0; the fast-mode rows in the plan.
     - The strobe of bit 2 in cycles 55 and 86 is built and the logic bench checks the
       schedule; the fast mode's rows are not built yet.
   * - 24
     - medium
     - A row holding standard-mode power with SLEW_EN at 1 within 5 % fails by arithmetic.
     - In the plan: no such row; the datasheet gives both.
     - Not built yet.
   * - 25
     - high
     - The trim repair's own budget did not close without centred steps, uniform trim steps of
       0.2 to 0.25 LSB and the decision offset at 0.6 mV.
     - The trim repair of finding 16; the steps are 0.24 to 0.32 LSB at tt, because the corners
       sit 0.6 to 0.7 LSB either side of tt and the eight codes must span them with three sigma
       of mismatch, and taken to an exact trim the phase-1 steps lie within 0.04 LSB. The
       decision offset's split, 0.30 mV for the OTA and 0.50 mV for the comparator, has a row
       for each part.
     - The core row trimmed_step_error; decision_offset_ota and decision_offset_comparator,
       both unmet and in the pending list; the dnl row.
   * - 26
     - medium
     - Twelve fast-mode conversions in CI would take it past 30 minutes.
     - In the plan: one fast conversion per corner in CI.
     - Not built yet.
