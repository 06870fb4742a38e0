# Rows shown to fail

Every row of the project must be able to fail. Each was run once on a copy of its deck, or of the
drawn block, broken the way the row guards against. The copies live outside the repository; the
planted faults of `signoff/warh12t.toml` and `signoff/column_slice.toml` are patches under
`tests/faults/` that CI applies again on every run.

| Row | Copy | Run | Result |
|---|---|---|---|
| function, function_typical (macro.good_bits) | The generated macro deck at tt (schematic, sense amplifier of the run before the drawn core), with a 40/0.13 um NMOS that pulls the core's sae to ground from 855.2 to 864 ns, the first inverse read (word 1). | ngspice by hand, 22.7 min CPU | macro_check.tcl stops with "no rise through 0.6 between 8.55e-7 and 8.65e-7", since there is no split at sae, so no figure reaches the rows. Counting the reads alone gives 248 good bits, wrong only in that read: the read before it (word 15) left 0x55 and the missed read expected 0xaa. |
| function, function_typical, calibration (macro bench on trap, xtrtol=7) | The generated macro deck at tt of the CI run of 832bd51 (extracted slice), with the timing generator's sae left unconnected and the core's sae tied to vss for the whole run | ngspice by hand, 2026-12-24 | The run fails: calibration ended on code 0 in every column (the trims read 4 uV at 364 ns), and ngspice stopped with 'timestep too small' at 666.3 ns, which voids the run and so fails every row of the bench. No good_bits figure was reached; the figure-level failure is the earlier record above, on gear. |
| function, function_typical, calibration (macro bench on trap, xtrtol=4, cap_cmim trim) | The generated macro deck at tt of the CI run of f1ca7c0 (extracted slice), with a 40/0.13 um NMOS that pulls the core's sae to ground from 855.2 to 864 ns, the first inverse read. | ngspice by hand, 24.1 min CPU, then macro_check.tcl on its waves | The run completes (active_mw 0.459), and macro_check.tcl stops with "no rise through 0.6 between 8.55e-7 and 8.65e-7", so the macro rows get no figure and fail. |
| read_noise_margin_drawn (rnm on the extracted bitcell) | The bitcell's access devices drawn and written at 2.4/0.13 um. | `signoff run signoff/warh12t.toml` on the copy | 74.4 mV against at least 100 mV. |
| slice_read_write (slice_rw.reads_ok) | The slice bench with din tied to 0. | `signoff run signoff/column_slice.toml` on the copy | 2 reads against at least 4. |
| lvs of warh12t (planted fault) | `tests/faults/open_bitline_via.patch`: the access devices lose the Via1 that lands them on the bitlines. | the faults check of `signoff/warh12t.toml` | LVS fails. |
| slice_read_write (planted fault) | `tests/faults/write_data_polarity.patch`: the bitline side of the write driver takes din for its data device in the schematic and in the layout. | `signoff run signoff/column_slice.toml --only lvs,spec` on a patched copy | LVS matches, and the row gives 2 reads at all five corners. |
| seu (seu.recovered), seu_read_window (seu.window_kept) | The seu deck at ff (schematic slice), with the eight amplifiers taking sae through a kit-transistor AND gate whose enable a kit buffer drops at 112 ns, after the separating read of edge 10. | ngspice by hand, 321 s CPU | recovered 0 (at least 4) and window_kept 0 (at least 8): every read-back leaves dout where edge 10 put it. |
| seu (seu.recovered) | The seu deck at sf (schematic slice), with word 11, a hold-struck cell, started at its saddle (q = qn = 0.04 V, vl = vr = vdd) and no strike. | ngspice by hand, 313 s CPU | recovered 2 (at least 4). |
| seu_read_window (seu.window_kept) | The same deck with word 9, a window-struck cell, started at its saddle. | ngspice by hand, 309 s CPU | window_kept 0 (at least 8); recovered stays 4. |
| offset_trimmed, trim_range (offset.trimmed_mv, offset.code_margin) | The offset bench's sample 2 at tt on the extracted slice with the cap_cmim trim, 2026-12-25, with the 16 fingers of xinn widened from 2.5 to 3.75 um, an input pair skewed beyond the trim's reach. | the bench by hand, with signoff's header and netlist for that sample, 43 s CPU | The search ended at code 0: trimmed_mv 8.51 (at most 4) and code_margin 0 (at least 1), with 30.8 mV untrimmed. |
| sense_memory (sense_memory.memory_steps) | The extracted slice at ss with both equalizers removed and the precharge devices of dn and dp cut from 1 to 0.15 um. | sense_memory.tcl by hand with signoff's header for ss, nominal devices, 85 s CPU | 0.299 steps (at most 0.2). With the equalizers removed alone the figure was 0.035, so the 1 um precharge of dn and dp clears most of the last decision by itself. |
| write_time (timing.write_ns) | The CI's timing deck at ss, 125 C, with the four write-stack devices of the extracted slice cut from 3 to 0.6 um (their junction areas left as drawn). | ngspice by hand, 200 s CPU | The written cell never reaches its new rails, so q_write1 and the measures after it find nothing and the run gives no write time, which fails the row. |
| wordline_back_to_back (timing.previous_wl_v) | The timing deck of `signoff sim signoff/meisa.toml timing --corner ss` at 125 C (extracted slice, amplifier without fixed output load), with the wordline enable gate of the timing generator taken from the local clock instead of the replica of the register and address path, so wl_en no longer waits for the new address to reach the predecoders. | ngspice by hand, 210 s CPU | previous_wl_v 1.107 V (at most 0.1): the previous word's wordline rises to nearly the full supply at the next access, and that read's split at sae is -845 mV. |
| ready_edge_wordline (macro.ready_edge_wl_v) | The macro deck of `signoff sim signoff/meisa.toml macro --corner tt` (extracted slice), with the ce register's AND gate taking ce twice instead of ce and ready, so writes asked for before ready reach the core. | ngspice by hand, 32.7 min CPU, then macro_check.tcl on its waves | ready_edge_wl_v 1.217 V (at most 0.1); good_bits stays 256 since the checkerboard overwrites the stray words. |

The rows of the model, controller and flow benches were shown to fail on broken copies while they were built: a model without its resolve delay (access error 30.6 %), the planted sae and vote faults, a reset branch that leaves the code register unset (445 unknown outputs), and flow copies with the root buffer undistanced, a 3 ns clock and buffers before a synchroniser's clock (violations 2, negative setup and negative hold slack).
