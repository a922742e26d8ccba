.. ============================================================================
.. design_review.rst    review findings of the CTDSM2 plan and their tests
.. ============================================================================

=========================
CTDSM2 design review
=========================

1. Findings
===========

The plan was reviewed before design by working concrete cases through it at
the worst corner, with real loads, and by recomputing its budgets. A second
reading of the plan and the specification added cases C1 to C3. Every
finding below was fixed in the plan or the circuit, or is listed as open
with its reason. The result column names the run that covers the finding.
"Schematic" figures come from ngspice on the schematic netlists, through
``signoff sim signoff/ctdsm.toml BENCH --corner CORNER`` unless stated.

The findings are listed with severity, fix and coverage in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - ss_cold, slow, +0.5 FS: a Gm with its gates on the input pins drops
       out on one side, and a Gm of 1/(R + 2/gm) is 20 to 30 % low at a
       quarter of the bias.
     - high
     - The assist takes the input current through R_g, a copy of R_in, into
       a class-AB conveyor held at vcm, and mirrors it to x1
       (``cells/gm_assist.spice``).
     - ``make review`` (benches/review/assist_sweep.sp), tt, ss_cold and
       ff_hot, both speeds, vin_d = +-0.72 V with x1 held at vcm: largest
       assist error 3.4 % (limit 10 %), OTA1 output current change at most
       46 nA over the sweep.
   * - R2
     - ss_cold: standard pfet_01v8 needs about 1.2 V of \|Vgs\|, so the
       servo rails and the DAC P cells have no room.
     - high
     - pfet_01v8_lvt in every PMOS signal and bias stack; the DAC P source
       sits in its own well.
     - ``make review`` (benches/review/dac_op.sp), tt, ss_cold and ff_hot:
       servo output at least 471 mV from either rail (limit 100 mV), main
       DAC cells within 0.24 % of the reference leg in either switch state
       (limit 1 %), copy cells within 0.73 %.
   * - R3
     - Slow speed: gm falls by four with Cc fixed while beta rises, so
       60 degrees fast becomes about 53 slow.
     - medium
     - The Miller capacitor is switched up by 1.41 with ``slow``
       (``cells/ota.spice``).
     - integ1_loop and integ2_loop at tt, ss_cold and ff_hot, both speeds:
       lowest margin 61.9 degrees (integ2, differential, slow, ff_hot). The
       summing-node capacitance sweep from 0.2 to 0.6 pF was not run: open.
   * - R4
     - ff_hot, 0.8 FS: DAC copy cells with 0.35 V of degeneration drop out
       at the x1 peaks.
     - medium
     - Copy cells take 0.18 V of degeneration, main cells 0.40 V.
     - ``make review`` (benches/review/copy_swing.sp), ff_hot, 0.8 FS, x1
       forced to vcm +-0.48 V as DC points rather than a transient: copy
       cells within 1.95 % (limit 5 %).
   * - R5
     - The RC product spans -22 % (ff_hot) to +24 % (ss_cold), and +24 %
       was never examined.
     - low
     - ``loop/ntf_map.py`` reports the realised NTF and the ideal peak SQNR
       at RC x0.78, x1.00 and x1.24.
     - ntf_map report (ideal loop, 2^16 points): 82.5 dB fast and 83.2 dB
       slow at RC x1.24, above 80 dB. The model at ss_cold is not built
       yet: open.
   * - R6
     - tt, 85 C: a 400 Hz servo filter puts its kT/C on ng and needs 2 ms
       to settle, while the start-up row reads only the master bias.
     - high
     - No in-band filter on the DAC gates (ng has a 250 kHz kickback
       filter); R_ref is the R_in unit; the start-up figure is the later of
       the master bias and the DAC reference.
     - noise at tt, ss_cold and ff_hot, -20 and 85 C: 24.7 to 32.0 uVrms
       fast and 15.1 to 16.8 uVrms slow (estimate from ``.noise``). startup
       at every corner, 1.62 and 1.98 V, -20 and 85 C: 11.4 to 15.9 us.
   * - R7
     - ss_cold: a StrongARM delay that follows ln(1/overdrive) moves every
       DAC edge, about 10 dB of SNDR lost.
     - high
     - An SR latch takes the decision at clkd, a fixed delay after the
       clock edge; preamp on the speed-scaled bias.
     - comp_timing at tt, ss_cold and ff_hot, overdrives 10 uV to 300 mV:
       DAC edge spread 1.4 to 11.2 ps above 1 mV. The regeneration constant
       at ss_cold is about 0.2 ns against 0.1 ns planned; the retiming hides
       it. The model SNDR with this table is not built yet: open.
   * - R8
     - Any corner: with the DAC held, x1 rails in the open-loop benches and
       ``.noise`` and ``.ac`` linearise a saturated OTA.
     - medium
     - The loop and noise benches close a bench-side DC servo and print
       whether x1 (or y2) sits within 50 mV of vcm.
     - Project rows integ1_loop_op, integ2_loop_op and noise_op: met at
       every corner (largest offset 7.7 mV).
   * - R9
     - The extracted integ1 has x1 as one net, so no loop probe can be
       placed.
     - high
     - integ1 brings out o1p/o1n apart from x1p/x1n; integ2 o2 and y2;
       dac_bias so and sg; the top level joins them.
     - integ1_loop on the schematic: met. On the extracted layout: the
       layout is not drawn yet, open.
   * - R10
     - Fast speed: an L-C break leaves OTA1 driving about 80 fF, so it
       reads 84 degrees where the loop has 47 to 60.
     - medium
     - Double injection at the break, differential and common mode
       separately.
     - ``make review`` (benches/review/lc_break.sp), tt, fast: double
       injection 110.0 degrees at 9.7 MHz; the L-C break reads -32.6 degrees
       at 318 MHz, because OTA1 then drives almost nothing and its loop gain
       stays near one up to 300 MHz. The single break is meaningless here.
   * - R11
     - The planned OTA gain-cut fault fails no row.
     - medium
     - Planted fault: the main DAC P source's degeneration resistor 5 %
       short (``tests/faults/dac_degeneration_short.patch``).
     - ``[[fault]]`` on dc_fast_p50 in the full ``signoff run``: caught,
       err_p50_pct 2.14 to 2.28 % FS at the three corners (limit 1 %).
   * - R12
     - CI time: one staircase job of 3200 clocks, and slow decks with a
       fast-speed step.
     - medium
     - transfer runs one ngspice process per level and speed, four at a
       time; transient decks set the maximum step to T/50; the whole-loop
       decks print CPU seconds per clock.
     - ``.ci/run`` in a clean clone on 8 cores: 78 minutes, over the 30
       minutes aimed at. The whole-loop decks cost 1.5 to 2.0 s of CPU a
       clock, five times the plan, because of the error control that the
       comparator's latches need; dc_fast is the slowest bench.
   * - C1
     - The model takes one bandwidth per integrator, so a slow OTA2 adds
       lag to the proportional path that the SNDR row never sees.
     - high
     - The model must take each integrator's coefficient, closed-loop
       amplifier pole and output limit, and integ2's proportional gain,
       each checked against a transistor step response.
     - The model is not built yet: open, listed in ``signoff/pending``.
   * - C2
     - Above about 110 kHz OTA2's feedback is R_z against R2, so the
       summing-node capacitance adds a pole near 1 MHz to OTA2's loop.
     - medium
     - A 0.2 pF lead capacitor from y2 to OTA2's summing node; OTA2's
       stability is measured in place, in both speeds.
     - integ2_loop: lowest margin 61.9 degrees. OTA2's closed-loop lag is
       not yet in the coefficient fit of ``loop/ntf_map.py``: open.
   * - C3
     - A DAC servo that mirrors its tail from its own output stays off when
       vref arrives after vdd.
     - high
     - bias has an undivided ``ib_servo`` output that feeds the servo's
       tail through a new ``ib`` port of dac_bias.
     - startup, second run with vref arriving 30 us after the supply
       (project row dac_late_vref, at most 20 us): 4.0 to 8.5 us over the
       three corners, both supplies and both temperatures.

2. Results of the whole run
===========================

The ``signoff run signoff/ctdsm.toml`` made by ``.ci/run`` in a clean clone
on 19 December 2026 (schematic netlists) met every locked row whose part
exists, at every corner and under mismatch, and ended ``SIGNOFF OPEN``. The
project row comp_edge_spread_slow missed at ss_cold (61.6 ps against
50 ps) and is listed in ``signoff/pending``. Both planted faults were
caught. The rows of the model and the decimator are pending, because those
parts are not built yet.
