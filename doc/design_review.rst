Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers saw only the
specification and the plan, worked concrete cases through it, and reported the faults
they could show. Each finding below changed the plan, and each is covered by a bench or
a table that the project runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the fast corner (res and cap low, 1.8 V, 27 C) the load must reach 1.30 to
       1.32 times its typical value. A 3.5 % unit reaches only 1.28 at code 0 and leaves
       the clock 2.3 to 3.2 % fast.
     - high
     - Unit of 4 % of R_L(8) on a fixed section of 0.72 R_L(8), so the codes span 1.32
       to 0.72.
     - ``trim`` bench at ff (row ``trimmed_error``), printing ``code`` and
       ``error_pct``. The trim step table gives R_L at every code.
   * - 2
     - A linear 4-bit code has steps above 4 % where the slow corner lands. At ss with
       85 % MIM, code 14 gives +2.2 % and code 13 gives -2.1 %.
     - high
     - Unit, fixed section and the typical code-8 frequency placed so each corner lands
       near a code. The fallback moves bit 3 to a switched MIM section.
     - ``trim`` bench at all five corners (row ``trimmed_error``), and the model's
       sweep of the residual between nine process corners (``make residual``, document
       "Trim residual between the corners"). The corners land within 1.49 %, and a die
       between them can stay up to 3.10 % off, so the fallback's aim stays open in the
       pending list.
   * - 3
     - 25 um PMOS switches add 13 to 31 fF per tap. With the MSB segment far from vdd the
       7 to 8 step becomes 9.3 % and some steps reverse.
     - high
     - Switches sized bit by bit, the bit 3 segment next to vdd, and every switch's
       capacitance in the step table.
     - Trim step table over all sixteen codes at tt from the whole circuit
       (``sizing/trim_table.py``).
   * - 4
     - At ff, 125 C and 1.98 V a mirror-load amplifier cannot pull its output below the
       inverter's trip point, so clk stops. At ss and -40 C the duty cycle moves.
     - high
     - Symmetric OTA with short PMOS diodes mirrored to a push-pull output, then
       inverters.
     - ``osc`` bench at every corner (rows ``duty`` and ``output_swing``). The crossing
       runs are listed as pending.
   * - 5
     - With a long PMOS mirror the op-amp input pair keeps only 0.05 to 0.13 V of VDS at
       tt and about 0 V at sf, so the first stage loses its gain.
     - medium
     - Short PMOS mirror (L = 0.2 um) in weak inversion.
     - ``loop`` bench at every corner, printing ``pair_vds_v`` and ``dc_gain_db``
       (row ``loop_phase_margin``).
   * - 6
     - The range given for k was 0.7 to 0.9. It runs from 0.61 to 0.785, so a ring sized
       at 0.75 that lands at 0.65 runs about 15 % fast.
     - medium
     - k taken from a four-stage ring transient before the MIM was sized. The ring
       gave k = 0.61.
     - Delay table ``sizing/tables/ring_delay_tt.csv`` and the ``osc`` bench at tt
       (row ``freq_typ``).
   * - 7
     - The replica adds a gain of 4 to 6 inside the loop, so an op-amp compensated as a
       unity-gain buffer has too little phase margin.
     - medium
     - Miller capacitor sized for the whole loop gain.
     - ``loop`` bench at codes 0, 8 and 15 at every corner (row
       ``loop_phase_margin``).

Departures from the plan
------------------------

The design keeps the plan's blocks and operating point. Three sizes moved once the
circuits were simulated and drawn, and the converter gained an input stage. None of
these changes the architecture.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan
     - Built
     - Reason
   * - MIM per node
     - 18 to 21 um square
     - 21.4 um square
     - The four-stage ring gave k = 0.61, the hard-switching end of the bracket, so
       the node needs 0.98 pF. The side went from 21.7 to 21.4 um once the drawn
       core added 13 to 20 fF of wiring to each node.
   * - Trim unit
     - about 4 % of R_L(8)
     - 4.45 % (890 ohm)
     - The fast corner needs 1.344 times R_L(8), beyond the 1.32 of a 4 % unit.
   * - Output swing of a stage
     - 400 mV
     - about 306 mV
     - A node does not settle within half a period (R_L C_N is 19.5 ns against 48 ns).
       The replica still sets the current for a 400 mV step.
   * - Converter input
     - symmetric OTA on the ring nodes
     - source followers and MIM coupling ahead of the OTA
     - The ring's offset between its outputs and the OTA's mirrors spread the duty
       cycle by 2.08 points (finding 8 below).

Review of the first cut
-----------------------

The first cut met every locked row on the schematic. A second review ran held-out cases
on it (all sixteen trim codes, the crossings, 200 mismatch samples and a supply step) and
found four faults that the drawn core would have frozen in.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - 200 mismatch samples at tt gave a duty cycle of 48.96 % mean, sigma 2.08
       points and a minimum of 42.16 %. The row passed only because it was judged at
       nominal.
     - high
     - About half the spread was the ring's own offset between ``outp`` and ``outn``,
       and most of the rest the converter's turn-around mirror. The converter now
       follows each ring output and couples it through a MIM into its comparator, so
       each side is compared about its own mean, and its mirrors are long. 200 samples
       at tt gave 50.29 % mean, sigma 0.62 points, 48.57 to 51.62 % on the extracted
       core.
     - Project row ``duty_mismatch`` (30 fixed-seed samples at tt, every sample within
       45 to 55 %) and the 200-sample record in "Converter duty under mismatch".
   * - 9
     - At ff, -40 C and 1.62 V the duty cycle was 45.54 %, half a point inside the
       limit.
     - medium
     - The same repair. On the extracted core that crossing gives 49.74 %, and every
       crossing lies within 48.84 to 51.23 %, the lowest at sf, -40 C and 1.62 V.
     - The crossing table (``make crossings``), which flags any duty within 1.5 points
       of the limit.
   * - 10
     - The codes spanned 1.356 to 0.680 of R_L(8), wider than the stated need of 0.806
       to 1.253, with steps up to 6.7 %.
     - medium
     - The need was measured again at the trim row's own conditions. The corners need
       R_L at about 1.33 and 0.79 of code 8 on the extracted core (a span of 1.68, and
       1.75 on the earlier schematic), so the span is not wider than needed. A refit with a
       3.6 % unit left ff 4.66 % fast and was dropped. The 4.45 % unit stays, and the
       largest step is 6.77 % (5.87 % between the corners, a bound of 2.94 %). The
       model's sweep between the corners finds a worst residual of 3.10 %. Both stay
       open in the pending list, out of reach after three attempts with equal steps in
       ohms.
     - Step table over sixteen codes on the extracted core and the row
       ``trimmed_error`` at five corners, both in "Trim span of the load", and the
       model's sweep of the residual (``make residual``).
   * - 11
     - After a 0.5 us supply ramp one 62 ns period came at 0.63 us, before the clock
       settled.
     - low
     - No change aimed at it. With the AC-coupled converter of finding 8 the short
       pulse is gone at tt. The first clock edge comes at 0.59 us and the first two
       periods are 97.4 and 94.3 ns against 95.6 ns settled. A clock-ready output or a
       gated start is later work. The datasheet states the start-up time, 0.29 us after
       the ramp at tt from the ``wake`` bench.
     - The ``osc`` waveform after the ramp at tt, from ``signoff run
       signoff/whirl.toml``, read edge by edge.
