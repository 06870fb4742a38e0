Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand.
Each row below is a fault they showed, with what was done about it. A second set of cases (S1 to S3)
came from a later reading of the plan and the specification. Status is as of the runs named in the
README's results table; figures are from schematic runs.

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
       characterisation in doc/trim_corners.md. In the CI run the largest step was 2.52 mV (ff),
       but one ss sample kept 4.06 mV after calibration with a step of 2.32 mV, so its search did
       not end next to the zero crossing (signoff/pending).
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
     - Run times in the README. A macro run takes 34 minutes a corner and the last whole CI run
       took 80 minutes on 8 cores, so the 25-minute budget and the 45-minute hold are both
       missed. The offset bench's 100 samples take about 450 of CI's 628 CPU minutes.
   * - R4
     - About 110 ungated controller flip-flops add about 0.39 mW, which the transistor figure does
       not count.
     - high
     - The controller's whole clock is gated once ready rises (rtl/meisa_clock_gate.sv).
     - The flow's power report and the goal on the sum are not built yet (signoff/pending).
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
     - seu bench prints droop_mv and droop_read_ok for a strike on an unselected cell during a
       read. In the CI run the droop was 81 to 191 mV, and the read in progress was wrong at ss
       and sf (schematic). The next read was right at every corner.
   * - R7
     - sa_out taken ahead of the SR latch reads the precharge level on every edge.
     - low
     - sa_out is the SR latch output, which also drives dout.
     - macro bench prints each column's calibrated code.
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
     - 1.145 um units, a 0.35 ns resolve budget and a latch sized for the load.
     - DRC of the drawn slice (not drawn yet). The timing bench printed sae_to_out_ns of 0.50 ns
       at tt and 1.03 ns at ss, -40 C, over the 0.35 ns budget, while read_access still held at
       3.31 ns (CI run, schematic).
   * - R10
     - The read bitline discharges fully because the wordline stays up for the whole high phase,
       which the power estimate left out.
     - low
     - Counted in the power budget.
     - macro bench active_mw at tt.
   * - R11
     - The sae chain was to be sized at ss, but the split was thought to build slowest at fs.
     - low
     - In this PDK fs has the fast NMOS (mos_fs), so the split builds slowest at ss, -40 C. The
       chain was checked at every corner.
     - macro bench prints split_mv at five corners; the smallest was 610 mV at sf, and 638 mV
       at ss (CI run, schematic). The timing bench prints split_at_sae_mv.
   * - S1
     - A 50 fC strike on qn of a selected cell while its wordline is up was thought to flip the
       cell for good.
     - high
     - None needed. Cell-level runs at five corners kept the state for strikes 1.3 to 5.0 ns into
       the wordline pulse, and in the seu bench the struck cell also returned its word to the
       read in progress.
     - seu bench, rows seu_read_window (the next read and the stored word, after each of three
       strikes at 1.3, 2.5 and 3.5 ns into the pulse) and seu_read_in_window (the read in
       progress). Both gave 3 of 3 at all five corners in the CI run of the commit that added
       them (schematic).
   * - S2
     - A write sampled on the edge that raises ready would start after calibration with precharge
       only just released.
     - medium
     - The ce register captures ce AND ready, and ready is low through reset, so an access sampled
       before ready never starts.
     - ready_edge bench, rows ready_edge_ignored and ready_edge_wordline: a warm reset, then writes
       sampled while ready is low and on the edge that raises it, then a read. At tt the word was
       kept and wordline 0 stayed at 0.26 mV (signoff sim ready_edge --corner tt, schematic). A
       copy of that deck with the gate's ready input tied high lifted wordline 0 to 1.24 V and
       overwrote the word.
   * - S3
     - Calibration on held bitlines never sees the amplifier's kickback onto floating bitlines.
     - medium
     - A calibration cycle is a read with no wordline: precharge and equalize release and the
       bitlines float when sae fires.
     - offset bench measures on released bitlines loaded by the whole column.
