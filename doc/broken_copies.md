# Rows shown to fail

Every row of the project must be able to fail. Each was run once on a copy of its deck, or of the
drawn block, broken the way the row guards against. The copies live outside the repository; the
planted faults of `signoff/warh12t.toml` and `signoff/column_slice.toml` are patches under
`tests/faults/` that CI applies again on every run.

| Row | Copy | Run | Result |
|---|---|---|---|
| function, function_typical (macro.good_bits) | The generated macro deck at tt (schematic, sense amplifier of the run before the drawn core), with a 40/0.13 um NMOS that pulls the core's sae to ground from 855.2 to 864 ns, the first inverse read (word 1). | ngspice by hand, 22.7 min CPU | macro_check.tcl stops with "no rise through 0.6 between 8.55e-7 and 8.65e-7", since there is no split at sae, so no figure reaches the rows. Counting the reads alone gives 248 good bits, wrong only in that read: the read before it (word 15) left 0x55 and the missed read expected 0xaa. |
| read_noise_margin_drawn (rnm on the extracted bitcell) | The bitcell's access devices drawn and written at 2.4/0.13 um. | `signoff run signoff/warh12t.toml` on the copy | 74.4 mV against at least 100 mV. |
| slice_read_write (slice_rw.reads_ok) | The slice bench with din tied to 0. | `signoff run signoff/column_slice.toml` on the copy | 2 reads against at least 4. |
| lvs of warh12t (planted fault) | `tests/faults/open_bitline_via.patch`: the access devices lose the Via1 that lands them on the bitlines. | the faults check of `signoff/warh12t.toml` | LVS fails. |
| slice_read_write (planted fault) | `tests/faults/write_data_polarity.patch`: the bitline side of the write driver takes din for its data device in the schematic and in the layout. | `signoff run signoff/column_slice.toml --only lvs,spec` on a patched copy | LVS matches, and the row gives 2 reads at all five corners. |
