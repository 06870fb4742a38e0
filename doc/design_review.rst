Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand.
Each row below is a fault they showed, with what was done about it. A second set of cases (S1 to S3)
came from a later reading of the plan and the specification. Rows R12 to R31 came from a review of
the first circuit on transistors and of the revised plan. Status is as of the runs named in each
row and in the README's results table, which say whether a figure is schematic or extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R1
     - The trim LSB was stated per unit, but code k gives 2k - 31 units, so a step is two units and
       a 3 mV unit leaves about 5.7 mV of residual against the 4 mV limit.
     - high
     - The step, not the unit, is held to 3 mV where it is largest.
     - offset bench prints step_mv beside trimmed_mv at five corners and 20 samples; trim
       characterisation in doc/trim_corners.md. In the CI run of ffc0836 (extracted slice) the
       largest step was 3.14 mV (ff) and the worst trimmed offset 2.88 mV (ff sample 17), met. The
       3 mV step bound holds at four corners and not at ff; the 4 mV residual holds at all five.
   * - R2
     - The step follows the first stage's gain and moves 2 to 4 times over the corners, and a
       2 um by 0.13 um input pair has about 11 mV of offset sigma, which the range cannot cover.
     - high
     - Step bounded at its largest corner, range at its smallest; input devices of at least
       1.5 um2 each; the step and range simulated at codes 0, 15, 16 and 31 at five corners first.
     - ``make trim-corners``, recorded in doc/trim_corners.md; offset rows trimmed_mv and
       code_margin.
   * - R3
     - The whole-macro run was budgeted at 15 minutes a corner, which the transistor count does
       not allow.
     - high
     - Budget 25 minutes a corner, time a short run at ss first, aim planted faults at one-run rows.
     - Run times in the README. In the CI run of ffc0836 a macro run took 33 to 38 CPU minutes a
       corner on the extracted slices with gear, over the 25-minute budget, and CI took 42.5
       minutes on 8 cores (296 CPU minutes): the 30-minute aim is not met.
   * - R4
     - About 110 ungated controller flip-flops add about 0.39 mW, which the transistor figure does
       not count.
     - high
     - The controller's whole clock is gated once ready rises (rtl/meisa_clock_gate.sv).
     - flow bench (stock OpenROAD flow, power report at the window's activity with the gate
       closed): 0.014 mW, and the goal on active_power plus controller_power gives 0.488 mW
       against 0.5 in the CI run of ffc0836.
   * - R5
     - wl_en timed from the register outputs pulses the previous word's wordline in a
       back-to-back access.
     - medium
     - wl_en and wr_en come through a replica register and address buffer plus a margin cell.
     - timing bench prints previous_wl_v (write word 3, write word 2, read word 3).
   * - R6
     - A strike on a cell while a wordline is up moves charge onto a floating bitline and spoils
       that read.
     - medium
     - No sizing cures it. Listed in the datasheet as a known limitation for the later scrub read.
     - seu bench prints droop_mv and aside_droop_mv at sae, against the same read with no strike.
       In the CI run of ffc0836 the droop was 286 to 378 mV on the read cell and 73 to 226 mV
       on an unselected one, and every later read was right at every corner (see R12, R27).
   * - R7
     - sa_out taken ahead of the SR latch reads the precharge level on every edge.
     - low
     - sa_out is the SR latch output, which also drives dout.
     - macro bench prints each column's calibrated code: 12 to 14 over the corners in the CI run
       of ffc0836, none at 0 or 31; the offset bench's 100 calibrated codes ran from 6 to 18.
   * - R8
     - The untrimmed offset measured at the reset code carries one unit of trim in the same
       direction for every sample.
     - low
     - The untrimmed offset is the mean of the offsets at codes 15 and 16.
     - offset bench and tests/test_offset.tcl.
   * - R9
     - A 1.14 um cap_cmim square is under the MIM.f area, and 31 units load each latch output
       with about 50 fF.
     - low
     - A unit is a 1.145 um square (1.31 um2), and the units sit on the integrating nodes dn and
       dp rather than the latch outputs (R32).
     - DRC of the drawn column slice (signoff/column_slice.toml), passed. The resolve time is
       printed in doc/trim_corners.md (schematic).
   * - R10
     - The read bitline discharges fully because the wordline stays up for the whole high phase,
       which the power estimate left out.
     - low
     - Counted in the power budget.
     - macro bench active_mw at tt: 0.474 mW in the CI run of ffc0836 (extracted slice and
       bitcell), met.
   * - R11
     - The sae chain was to be sized at ss, but the split was thought to build slowest at fs.
     - low
     - In this PDK fs has the fast NMOS (mos_fs), so the split builds slowest at ss, -40 C. The
       chain was checked at every corner.
     - macro bench prints split_mv at five corners; the smallest was 306 mV at sf and 318 mV at
       ss (CI run of ffc0836, extracted slices). The timing bench prints split_at_sae_mv.
   * - S1
     - A 50 fC strike on qn of a selected cell while its wordline is up was thought to flip the
       cell for good.
     - high
     - None needed: the struck cell keeps its word. The read in progress is not guaranteed (R12,
       R27).
     - seu bench, row seu_read_window: eight strikes between the wordline's rise and sae, on q
       and qn of the selected and of an unselected cell, for both stored values, each struck word
       kept and every later read right, at every corner.
   * - S2
     - A write sampled on the edge that raises ready would start after calibration with precharge
       only just released.
     - medium
     - The ce register captures ce AND ready, and ready is low through reset, so an access sampled
       before ready never starts.
     - macro bench, row ready_edge_wordline: writes to word 3 are asked for on every edge until
       ready is seen, and the highest wordline 3 from reset to the first access is printed at every
       corner. The separate ready_edge bench was folded into the macro run to save CPU.
   * - S3
     - Calibration on held bitlines never sees the amplifier's kickback onto floating bitlines.
     - medium
     - A calibration cycle is a read with no wordline: precharge and equalize release and the
       bitlines float when sae fires.
     - offset bench measures on released bitlines loaded by the whole column.

Review of the first circuit and of the revised plan
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R12
     - A strike on an unselected cell, or on the selected one, while a wordline is up spoils the
       read in progress; the old droop figure understated it.
     - high
     - The binding rows are the struck word kept and every later read right, for strikes between
       the wordline's rise and sae on the selected and an unselected cell. The read in progress is
       printed and stated as a limitation; the droop is measured at sae against the same read with
       no strike.
     - seu bench, rows seu_read_window (8 strikes) and seu_read_in_window (printed). See R27.
   * - R13
     - In-window reads each followed a read of the same bit, so a stalled amplifier passed.
     - high
     - Every judged read follows a read of the opposite bit.
     - seu bench. A copy of its deck with sae held low from 112 ns gave recovered 0 and
       window_kept 0 at ff (doc/broken_copies.md).
   * - R14
     - The amplifier remembered its last decision (2.8 mV at ss, seed 15), so calibration ended
       away from the zero crossing.
     - high
     - Both pairs are equalized as well as precharged while sae is low (xeqo, xeqd).
     - sense_memory row at every corner (at most 0.2 steps), on the extracted slice. A hand run
       at ss, nominal devices, gave 0.011 steps, and 0.035 with the equalizers removed, so the
       1 um precharge of dn and dp does most of the work. A copy with the equalizers removed and
       that precharge cut to 0.15 um gave 0.299 steps (doc/broken_copies.md).
   * - R15
     - Active power was 0.544 mW, the eight amplifiers taking 5.1 pJ a read and write pair.
     - high
     - A lighter amplifier (30 fF integrating, no fixed output load, 0.3 um trim switches, a
       5 um tail) and a power bench that prints each block group's energy a cycle.
     - macro active_mw at tt: 0.474 mW in the CI run of ffc0836 (extracted slice and bitcell),
       met; it was 0.545 mW with the earlier amplifier. The power bench with
       the extracted slice in place of its schematic columns (ngspice by hand, tt) gave 4.54 pJ a
       cycle against 5.23 before, the timing generator taking 1.04 pJ of it. The plan's 0.36 mW
       is not reached.
   * - R16
     - Read access was 3.31 ns at ss, -40 C, with sae to output 1.03 ns.
     - medium
     - Faster replica path and decoder, an amplifier with a lighter output node, sae timed with
       the split well above the strike droop.
     - timing bench at ss at both temperature ends: 2.72 ns at -40 C and 2.75 ns at 125 C
       (CI run of ffc0836, extracted slice), with sae to output 0.93 and 0.86 ns; before the amplifier lost its fixed output load, 2.80 and 2.82 ns. The 2.5 ns aim
       and the 0.35 ns resolve budget are not reached; read_access holds.
   * - R17
     - The trim switches' time constant was as slow as the output's fall, so the step followed the
       slew and was not uniform.
     - medium
     - Unit switches of 0.3/0.13 um whose shared diffusion is the unit, about 3 ps at ss against
       an output fall of about 300 ps; the offset bench prints the largest and smallest step over
       the codes next to the calibrated one. The switches' gate drivers are 4 and 2 um for every
       bit, so the gate lines settle about 0.5 ns after the trim flip-flop at ss and -40 C, before
       sae; with drivers of one unit's width a search at fs ended three codes away.
     - doc/trim_corners.md and the offset bench's step_mv and smallest_step_mv.
   * - R18
     - d_cosim's default 1 ns delay moved the trim bits just before sae.
     - medium
     - delay=250p, a kit flip-flop's clock-to-output. The discard of the first decision on a new
       code now rests on that.
     - macro bench (benches/macro.sp).
   * - R19
     - 5 of 20 offset samples at sf gave no value.
     - high
     - The offset bench starts each decision from an operating point that skips the failing first
       Newton attempt, and every sample must give a value.
     - offset bench at sf: 20 of 20 samples with a value in the CI run of ffc0836.
   * - R20
     - CI took 628 CPU minutes.
     - high
     - Offset bench in one ngspice process a sample with decisions placed from their resolve
       time, ready-edge case in the macro run, faults on short benches.
     - CPU table in the README: 296 CPU minutes in the CI run of ffc0836, against 200
       (signoff/pending, ci_time); the offset bench went from about 450 to about 46 CPU minutes.
   * - R21
     - slice_area and controller_area were not on the pending list.
     - low
     - slice_area is printed from the drawn slice and controller_area from the routed
       controller.
     - CI run of ffc0836: 2704 um2 and 12,523 um2 (core at 50% utilisation).
   * - R22
     - seu_inner was misreported, and a cell left at the saddle passed the seu judgement.
     - high
     - No write between a strike and its read-back; every struck cell is judged by q - qn and
       vr - vl, each beyond 0.8 vdd with the sign of its bit.
     - seu bench. Copies with one cell at the saddle (q = qn = 0.04 V, vl = vr = vdd) at sf gave
       recovered 2 (word 11) and window_kept 0 (word 9) (doc/broken_copies.md).
   * - R23
     - Window strikes at fixed times landed before the wordline or after sae at most corners.
     - high
     - Each strike is placed from the wordline edge measured in the same run and counted only
       between the wordline's rise and sae; the bench prints where each landed.
     - seu bench at every corner. At ff they landed 61 to 66 ps after the wordline and 280 ps
       before sae, at sf 80 to 117 ps after and 302 to 317 ps before (schematic runs).
   * - R24
     - Tests of the measurement code could not fail.
     - medium
     - Expected reads typed in from the sequence, a late-read case, both orders for each worst
       pick, a known-waveform case for each deck's control block.
     - ``tclsh tests/all.tcl``: tests/test_macro_check.tcl, test_seu.tcl, test_timing.tcl,
       test_power.tcl, test_offset.tcl, test_sense_memory.tcl, test_rnm.tcl.
   * - R25
     - A read that never happened passed when the previous read had the same data.
     - medium
     - The inverse reads run 1, 0, 3, 2 and so on, so every judged read changes dout.
     - macro bench. A copy with sae held low in one read gave 248 good bits
       (doc/broken_copies.md).
   * - R26
     - Write time was measured for a 1 over a 0 only.
     - low
     - Both directions; the worst is printed.
     - timing bench.
   * - R27
     - The read in progress through a strike cannot be bounded by a 0.2 V droop.
     - high
     - Stated as a limitation with the measured droop; the binding rows are the kept word and the
       later reads.
     - seu bench prints droop_mv and aside_droop_mv. In the CI run of ffc0836 the worst was
       378 and 226 mV at ss, where 5 of 8 reads in progress were right (6 at sf, 8 elsewhere).
   * - R28
     - The kickback bound could not be sized to.
     - high
     - No kickback bound. Calibration fires on released, floating bitlines as a read does, so the
       trim absorbs the kickback's mismatch, and the layout's bitline tracks are balanced so that
       the drawn slice adds little offset of its own (doc/failures.md).
     - offset bench at calibration timing on the extracted slice.
   * - R29
     - An amplifier of 0.2 pJ could not keep the step at 3 mV.
     - high
     - Amplifier budget 0.45 pJ a read.
     - doc/trim_corners.md prints the energy a read at each corner (schematic): 0.57 pJ at tt,
       0.45 to 0.47 pJ at ss, sf and fs, 0.69 pJ at ff. Missed at tt and ff.
   * - R30
     - The step bounds were stated for nominal devices.
     - medium
     - Both bounds hold over the sample steps.
     - offset bench's step_mv and smallest_step_mv over 20 samples a corner: in the CI run of
       ffc0836 the steps next to the calibrated code ran from 1.09 mV (ss) to 3.14 mV (ff), and
       the trimmed offset held at 2.88 mV or less.
   * - R31
     - 200 CPU minutes could not hold with the controller in every offset sample.
     - high
     - Single decisions along the controller's path in one ngspice process a sample, valid since
       sense_memory shows no memory; the controller is calibrated on transistors in the macro at
       every corner.
     - offset bench; CPU table in the README.
   * - R32
     - The trim was switch diffusion, not cap_cmim.
     - high
     - 31 cap_cmim units moved between dn and dp by scaled switches, scaled by a shared divider.
     - offset, sense_memory and macro at five corners; slice DRC, LVS.
