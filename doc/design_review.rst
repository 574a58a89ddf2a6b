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

The design keeps the plan's operating point. Three sizes moved once the circuits were
simulated and drawn, the converter gained an input stage, and the temperature
compensation added a fifth leaf block.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan
     - Built
     - Reason
   * - MIM per node
     - 18 to 21 um square
     - 21.5 um square
     - The four-stage ring gave k = 0.61, the hard-switching end of the bracket, so
       the node needs 0.98 pF. The side went from 21.7 to 21.4 um once the drawn
       core added 13 to 20 fF of wiring to each node, and back to 21.5 um with the
       compensation, which sped the slow corner out of its trim step.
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
   * - Temperature compensation
     - a conductance beside each load, a tail that grows with temperature, or a node
       capacitance that falls, with a vdd-referred gate bias
     - a PMOS beside each of the nine loads and a fifth leaf block, whirl_tempco, whose
       diode takes its current from vtail
     - A device in weak inversion acts as a current source, which the replica cancels,
       so the device sits just above its threshold. Taking the diode's current from the
       loop makes the share follow the code without switches and holds it over the
       supply (findings 12, 17 and 18 below).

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
       model's sweep between the corners finds a worst residual of 3.10 %. With the
       temperature compensation of finding 12 they are 7.30 % (6.24 %) and 3.22 %, and
       3.24 % with every block drawn and extracted. Both
       stay open in the pending list, out of reach after three attempts with equal steps
       in ohms.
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
       gated start is later work. The datasheet states the start-up time after the ramp
       at tt from the ``wake`` bench, 0.29 us before the compensation and 0.37 us with
       it.
     - The ``osc`` waveform after the ramp at tt, from ``signoff run
       signoff/whirl.toml``, read edge by edge.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

A third review read the drawn core, the model and the datasheet, and ran held-out cases
on a clean clone (the whole CI with an empty HOME, ``make osc`` on a fresh clone with an
empty environment, 60 mismatch samples each at ss and ff, the wake bench at tt and ss, and
the model's tt parameters against the temp bench). It found five faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - From -40 to 125 C the clock fell 12.85 to 13.14 % at every corner, against the
       stretch row's 8 %. The load gave 8.5 points and the ring constant k the rest.
     - high
     - A PMOS in parallel with each of the nine loads, just above its threshold, with
       its gate line from a new block, whirl_tempco. The line sits at 0.9 of the VSG of
       a PMOS diode that carries a mirror of the ring's tail current, so the device's
       overdrive grows as its threshold falls with temperature, and its share of the
       load follows the code. Five attempts are in the note "Temperature compensation,
       the attempts". On the
       extracted core the spread at code 8 is 2.90 to 4.36 %, at code 0 5.66 to
       7.59 % and at code 15 3.11 to 6.07 % (``signoff run signoff/whirl.toml``). The
       plan's aim of 4 % at code 8 is missed at ss (4.32 %) and sf (4.36 %).
     - Rows ``temp_spread_stretch`` (code 8) and ``temp_spread_codes`` (codes 0 and 15,
       project row, at most 8 %) at every corner, the fault
       ``ring_compensation_open`` caught by the project row ``freq_hot`` (9.80 MHz at
       tt and 125 C against at least 10.13 MHz), and the
       temperature spread at 1.62 and 1.98 V in the crossing table.
   * - 13
     - The model took k at each corner's own temperature only, and read -1.9 % and
       +3.1 % against the whole IP at -40 and 125 C at tt.
     - medium
     - k, the resistor and the compensating conductance each come from block runs at
       -40, 27 and 125 C, fitted as quadratics in temperature, with k also taken at
       codes 0 and 15 and at the supply ends. The worst
       error over those four points is 0.25 to 0.55 % at the five corners, and against
       the corner's own conditions 0.15 to 0.30 % (``signoff run
       signoff/whirl.toml``).
     - Project row ``model_temperature``: the model against the whole IP at -40 and
       125 C and at codes 0 and 15, at most 2 % at every corner.
   * - 14
     - On a fresh clone with an empty HOME and environment, ``make osc`` stopped at
       ``import gdstk``, because only .ci/run made the Python environment.
     - medium
     - The Makefile makes the environment in .venv from requirements.txt as the first
       prerequisite of every target that runs Python, and puts it first on PATH for
       signoff's post lines and command benches. .ci/run installs the system packages
       and calls ``make check``.
     - ``make osc`` in a fresh clone under ``env -i`` with an empty HOME, and .ci/run
       on a clean clone.
   * - 15
     - After a 0.5 us supply ramp the first high phase of clk is 41 % of the settled one
       at ss and 83 % at tt.
     - low
     - Not repaired here. The clean-start mode of the plan's section "Modes" (clk held
       low until the loop settles and a count of periods has passed, with a ready
       output) repairs it.
     - The wake bench's pulse widths, once that mode is built.
   * - 16
     - Only the core is drawn. The bias, op-amp, converter and the top are schematics
       with estimated wire loads, the whole area is an estimate, and there is no LEF or
       behavioural view.
     - medium
     - Repaired. Every block is drawn by its own gdstk script and signed by its own
       configuration of kind analog, and ``layout/whirl_top.py`` places and wires them.
       ``signoff/whirl.toml`` simulates all five leaf cells extracted. ``views/lef.py``
       writes the LEF, and ``views/whirl_top.v`` is the behavioural view, with its half
       periods from the model bench at tt.
     - ``signoff run`` of ``signoff/bias.toml``, ``opamp.toml``, ``conv.toml``,
       ``tempco.toml`` and ``top.toml`` (drc, lvs, pex, one row each, the LEF check and
       the fault top_missing_via), ``signoff run signoff/whirl.toml``, and
       ``tests/test_views.py``, which simulates the view in Icarus at codes 0, 8 and 15.

Review of the plan after the specification
------------------------------------------

A fourth review read the plan's section "After the specification" with the cells and the
results, and worked cases through it from the netlists and the kit's model cards. It found
five faults, two of them in the compensation built here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A compensating device that the code does not switch holds its share of the load
       only at code 8. Its share is 1.31 times larger at code 0 and 0.70 times at code
       15.
     - high
     - The diode that sets the gate line carries a mirror of the tail current, which the
       replica loop sets in proportion to the load's conductance at each code. The
       device's current therefore follows the code, with no switches. The spread at codes 0 and 15 stays within 3.11 to 7.59 % at every
       corner. Code 0 keeps a little less compensation than code 8, and the refit of
       the trim was a node MIM of 21.5 um in place of 21.4 um, after which the corners
       trim within 0.69 to 1.36 %.
     - Project row ``temp_spread_codes`` and the row ``trimmed_error`` at every corner.
   * - 18
     - A gate bias from a PMOS diode on the beta multiplier cancels the threshold and
       barely rises with temperature. One referred to vss moves with the supply.
     - high
     - The line is referred to vdd and sits at 0.9 of the diode's VSG, so a tenth of the
       threshold is left in the device's overdrive on purpose and falls with
       temperature. The diode's current comes from the loop, which holds it over the
       supply. The devices' conductance moves 1.6 % from 1.62 to 1.98 V at tt
       (model bench, code 8, 27 C), and the supply spread stays within 0.78 to 1.13 %
       at every corner and both temperature ends.
     - Rows ``temp_spread_stretch`` and ``supply_spread`` at every corner and both
       temperature ends.
   * - 19
     - Holding vbn low does not stop the bias. The start-up turns it back on, and the
       converter's gate-bias chain and the compensation's divider hang from vdd.
     - high, for the enable mode
     - Not repaired here. The enable mode of the plan's section "Modes" opens every bias
       chain, whirl_tempco's divider included.
     - A row of en-low current, once that mode is built.
   * - 20
     - Powering down on en's edge leaves a short pulse or a stuck clock.
     - medium, for the enable mode
     - Not repaired here. The enable mode's sequence (synchronised en, gate closed in a
       low phase, ready dropped, power-down a period later) repairs it.
     - A bench that drops en at several phases, once that mode is built.
   * - 21
     - The swing cannot tune the voltage-controlled variant, and a ground-referred
       control breaks the supply row.
     - medium, for the variant
     - whirl_vco adds a tuning conductance beside each of the nine loads, by its own
       short PMOS devices on a common gate line that a servo sets, so the replica loop
       holds the swing while the conductance rises. Findings 28 to 32 give its parts.
     - The rows of ``signoff/vco.toml``, the supply spread at the top of the range
       (``supply_spread_top``) among them.

The plan's section "Voltage-controlled variant" and the runs of the compensated IP went
through the same review. Findings 22 to 32 came from it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The large_follower fault aimed at the model's agreement, so it reran the model
       bench at five corners, 487 of the 1293 s of a run on two cores. With more
       configurations and the variant's rows the run would pass 30 minutes.
     - medium
     - The fault aims at the converter's input capacitance, from an AC run of whirl_conv
       alone. The configurations run side by side, and the README gives each one's time
       and the time of a full ``.ci/run``.
     - Row ``input_capacitance`` of ``signoff/conv.toml``, which the fault must fail, and
       the measured CI time in the README.
   * - 23
     - The README's drawn-core table gave the core before the compensation (19,049 um2,
       776.2 fF, 10.4635 MHz) beside a run that gave 20,219 um2, 951.0 fF and
       10.3369 MHz.
     - low
     - The result tables of the README and the datasheet are written from the runs that
       they name by ``doc/figures.py`` (``make readme``).
     - ``make check`` runs ``doc/figures.py --check`` after the sign-off runs and fails
       when a table differs from them.
   * - 24
     - The jitter check and the 200-sample duty record were made before the compensation,
       so the compensated clock's jitter has no check.
     - medium
     - Not repaired here. Both are rerun on the whole drawn IP, with the compensating
       devices in the estimate's noise run, in later work.
     - The jitter record and the duty record, once they name a run of the current
       design.
   * - 25
     - The clock at tt moved from 10.464 to 10.337 MHz with the compensation, a third of
       freq_typ's margin.
     - low
     - Not repaired here. Later work refits the fixed section so that tt at code 8 lands
       within 0.3 % of 10.44 MHz, then reruns the trim and residual records.
     - Rows ``freq_typ`` and ``trimmed_error``.
   * - 26
     - After the supply ramp at ff the clock started at about twice its speed, with high
       phases of 13 to 24 ns against 35.8 ns settled.
     - high
     - Until the replica loop takes hold, the compensation's sink pulled its gate line
       low and every compensating device ran full on (note "Burst of short periods after
       power-up"). A pfet of 2/1 um in whirl_tempco, its gate on rep, now holds the line
       at vdd until rep has come up.
     - Project row ``wake_first_period`` of ``signoff/whirl.toml`` at every corner, and
       the same row of ``signoff/vco.toml`` at both ends of the range.
   * - 27
     - Over 60 mismatch samples at ff the frequency's sigma was 0.97 % of the mean,
       three times the 0.33 % before the compensation.
     - medium
     - Not repaired. The diode and the sink of whirl_tempco each set about 0.52 % at ff
       alone, and neither can grow without moving the compensation's law over the codes
       and corners. Four sized attempts reached 0.88 to 1.03 % on the schematic, and none
       was kept (note "Frequency mismatch at the fast corner"). The item stays in the
       pending list.
     - ``make mismatch``, 60 fixed-seed samples at ss and ff on the extracted blocks,
       recorded in the document "Frequency mismatch at the slow and fast corners".
   * - 28
     - A gate line from a diode fed with the control current gives a gain that changes
       about three times over the range and falls towards zero at the bottom.
     - high
     - whirl_servo holds a tenth tuning device's drain at vref by driving the common gate
       line, so each load's tuning current follows the control current.
     - Rows ``gain_ratio`` at tt and ``servo_phase_margin`` at both ends of the range
       at every corner.
   * - 29
     - The gain at 10.44 MHz would spread about five times over the corners and
       temperature ends.
     - high
     - whirl_vtoi turns vctrl into the control current through copies of the trimmed
       load's strips, switched by the same trim bits, so the added conductance follows the
       load's over process and code. The gain spread over the full grid is judged by the
       variant's model term in later work.
     - The gain-spread row of the variant's model and its grid on transistors outside
       CI, once they are built.
   * - 30
     - Long tuning devices leave no headroom at ss, -40 C and 1.62 V, and sharing
       whirl_tempco's devices undoes the code tracking of finding 17.
     - high
     - Separate tuning devices of L = 0.15 um, three stacks of three in each load. The
       gate line stays at least 0.15 V above ground.
     - Row ``servo_headroom`` at code 15 and vctrl 0.8 V at every corner, and
       ``range_top`` at tt.
   * - 31
     - The variant's rows would push CI past 30 minutes.
     - medium
     - In CI on transistors only the range ends, the highest frequency, the sweep, step
       and power at tt, duty and both margins at the range ends, the supply spread at the
       top and the start-up. The reach at the temperature and supply ends and the gain
       spread come with the variant's model.
     - The measured CI time in the README.
   * - 32
     - vctrl railed or floating drove the clock far past its range, about 13.5 MHz at tt
       and 16 MHz at ff.
     - medium
     - whirl_vtoi clamps the control current at 101 to 107 % of its value at vctrl 0.8 V.
       A clamp near 110 % still let ff reach 14.9 MHz (note "Highest frequency of
       whirl_vco at the fast corner").
     - Row ``freq_rail`` at every corner, at most 13.6 MHz.
