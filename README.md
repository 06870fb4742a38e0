# MEISA

MEISA is a 16-word by 8-bit SRAM macro for IHP SG13G2 at 1.2 V that keeps its data through a
50 fC particle strike on a storage node. It holds safety state and configuration in an automotive
microcontroller, from 1.08 to 1.32 V and -40 to 125 C at 100 MHz.

Each bit is a WARH 12T latch (the WARH 12T cell paper, section 2.1). Its second, cross-coupled PMOS
pair holds the inner nodes vl and vr while q or qn is struck, so the struck node is pulled back. Each
of the eight columns has its own precharge and equalize, NMOS write driver and StrongARM sense
amplifier. The amplifier's offset is trimmed by a 5-bit binary-weighted cap_cmim array switched onto
its integrating nodes, and the code is found at power-up by a SystemVerilog controller that fires every
amplifier on equal precharged bitlines and keeps each bit by a majority of five decisions. The
bitcell and the column slice are drawn in Magic (layout/), and the rows are judged on their
extracted netlists.

```
 addr[3:0] din[7:0] we ce        clk  rst_n
     |        |     |  |          |     |
 +---v--------v-----v--v--+   +---v-----v------------+
 | input registers         |   | calibration controller|  rtl/, runs in d_cosim
 | (kit sg13g2_dfrbp_1)    |   | cal, trim[39:0], ready|<---- sa_out[7:0]
 +---+--------+-----+--+---+   +---+------------------+
     |        |     |  |           |
 +---v-----+  |  +--v--v-----------v-+
 | row     |  |  | timing generator   |  pre_n wl_en wr_en sae
 | decoder |<-+--+ (replica register, |
 | and 16  |  |  |  delay chains)     |
 | drivers |  |  +--------------------+
 +---+-----+  |
     | wl[15:0]     column 0 ............. column 7
     +----------->  16 x warh12t on bl/blb
                    precharge and write, sense amplifier with trim
                    sa_out -> dout buffer and controller
```

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 100 MHz clock, rising edge active |
| rst_n | input | asynchronous reset, active low; calibration starts when it is released |
| ce, we | input | access and write enable, sampled on the rising edge |
| addr[3:0] | input | word address, sampled on the rising edge |
| din[7:0] | input | write data, sampled on the rising edge |
| dout[7:0] | output | read data, valid at most 4 ns after the rising edge and held until the next read |
| ready | output | high once calibration is done; accesses sampled before it are ignored |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operation

Precharge is on while clk is low. On the rising edge the input registers capture the access, and
the ce register takes ce AND ready, so nothing starts before calibration ends. A replica of the
register and address path then releases precharge and raises wl_en, which keeps the previous word's
wordline low in back-to-back accesses. A write enables the write driver on the bitline that goes
low. A read and every calibration cycle fire sae after a delay chain. On the falling edge the
wordline, wr_en and sae fall, and precharge returns only after the wordline is low.

A calibration cycle is a read with every wordline held low: the bitlines are precharged, equalized,
released and left floating when sae fires, as in a read. The search takes 30 cycles after a
two-cycle reset synchroniser. A code that ends at 0 or 31 means the range was short, and the
controller keeps it and raises ready anyway. Once ready rises the controller gates its own clock.

## Model and controller

`model/meisa.sv` is a real-number SystemVerilog model of the core, everything but the controller,
with the core's ports. A read's clock-to-data time is the sum of clock to wordline, wordline to sae
and sae to dout; the bitline split at sae is the split rate times the wordline-to-sae time; and each
column's offset at code k is its untrimmed offset plus (k - 15.5) steps. A stored bit reads wrong
when the split does not exceed the offset that works against it. Calibration runs through the real
controller's cycles, and accesses before ready are ignored, as in the transistors. The model
reads its parameters from a plain file named by `+meisa_params=FILE`.

The model bench (`benches/model.tcl`) takes those parameters from block runs at the same corner on
the extracted slice and the schematic periphery: the read path for the two delays, a column for the
split rate and the amplifier's resolve through the dout buffer, and the slice's decision thresholds
at codes 15 and 16 for the step. It then runs the model in Icarus and one transistor read of a
column, and prints both access times and their difference (model_agreement). The controller's bench
(`benches/logic.tcl`) runs the controller RTL against the model: calibration on offsets of both
signs and beyond both range ends, a reset during calibration, writes before ready and on the edge
that raises it, checkerboard and inverse on all 16 words, and read after write. A second controller
there takes chosen splits of the five votes. The reset test (`benches/reset.tcl`) checks that every
output of the controller and the model is known at every clock edge after reset. The flow
(`flow/flow.tcl`) takes the controller through the stock OpenROAD flow on sg13g2_stdcell with the
kit's integrated clock gate, and times it with one corner loaded at a time and a 5% derate.

## Results

The figures below come from the CI run of commit f1ca7c0 on a clean clone, on 2026-12-25
(`.ci/run`, whose `signoff run signoff/meisa.toml` leaves its table in
build/signoff/meisa/spec/table.md), unless a row names another run. The bitcell and the column
slice are simulated from their extracted layouts (wiring capacitance, no resistance); the decoder,
wordline drivers and timing generator are schematic with estimated wire loads. signoff marks a row
"on the schematic" whenever a schematic block takes part, so the macro, seu, timing and model rows
carry that mark although their slices and cells are extracted. The offset, sense_memory and rnm
rows run on extracted blocks alone. The logic rows come from Icarus and the flow rows from the
stock OpenROAD flow. doc/datasheet.md gives every row by corner.

| Row | Limit | tt | Worst of the five corners | Status |
|---|---|---|---|---|
| function, checkerboard and inverse (bits) | at least 256 | 256 | 256 at every corner | met |
| calibration done before the first access | 1 | 1 | 1 at every corner | met |
| seu, strikes on q and qn recovered | at least 4 | 4 | 4 at every corner | met |
| seu_inner, strikes on vl and vr recovered (stretch) | at least 4 | 0 | 0 (3 at ff) | missed |
| offset_trimmed (mV, 20 samples a corner) | at most 4 | 1.44 | 2.88 at ff (sample 1) | met |
| offset_untrimmed (mV, stretch) | printed | -7.41 to 6.97 | -10.04 to 7.52 (ff, ss) | printed |
| trim_range, codes left at the nearer end | at least 1 | 11 | 6 at ss | met |
| read_access (ns), ss at -40 and 125 C | at most 4 | | 2.75 at ss, 125 C | met |
| write_time (ns), ss at -40 and 125 C | at most 1.0 | | 0.91 at ss, 125 C | met |
| read_time (ns, stretch) | reported | | 0.143 at ss, 125 C | reported |
| read_noise_margin (mV, 20 samples a corner) | at least 100 | 353 | 227 at ff | met |
| active_power (mW), tt only | at most 0.5 | 0.457 | | met |
| hold_leakage (nA a bit, stretch), ff only | at most 5 | | 47.7 at ff | missed |
| model_agreement, read access of the model against the transistors (%) | at most 15 | 0.46 | | met |
| logic_bench, failed checks of the controller bench | 0 | 0 | | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | met |
| flow_violations of the routed controller | 0 | 0 | | met |
| flow slacks, slow setup and hold, fast setup and hold (ns, 5% derate) | at least 0 | 4.11, 0.36, 4.51, 0.13 | | met |
| slice_area (um2, stretch) | printed | 2895 | | printed |
| controller_area (um2 of core, stretch) | printed | 12,523 | | printed |

The project's own rows hold the cases of the design review (doc/design_review.rst).

| Row | Limit | Worst | Status |
|---|---|---|---|
| seu_read_window, strikes between the wordline's rise and sae on the read cell and an unselected cell, word kept and later reads right | at least 8 | 8 at every corner | met |
| seu_read_in_window, reads in progress right through a window strike (stretch) | printed | 5 of 8 at ss, 6 at sf, 8 elsewhere | printed |
| sense_memory, threshold shift after a forced decision (steps) | at most 0.2 | 0.038 at ff | met |
| wordline_back_to_back (V), ss at -40 and 125 C | at most 0.1 | 0.0012 | met |
| wordline_back_to_back_fast (V), ff | at most 0.1 | 0.0019 | met |
| ready_edge_wordline (V), writes asked for before and on the edge that raises ready | at most 0.1 | 0.0048 at ff | met |
| split_at_sae_typical, the model bench's bitline split at sae (mV) | at least 200 | 462 at tt | met |
| read_access_typical and model_access_typical (ns, printed) | printed | 1.729 and 1.721 at tt | printed |
| controller_power, routed controller in the read and write window (mW, printed) | printed | 0.014 | printed |
| slice_read_write, both cells of the extracted slice written and read (signoff/column_slice.toml) | at least 4 | 4 at every corner | met |
| read_noise_margin_drawn, the extracted bitcell alone (signoff/warh12t.toml) | at least 100 | met at every corner | met |

A goal of signoff/meisa.toml holds active_power plus controller_power, 0.471 mW, to 0.5 mW.

Other printed figures, from the same run:

| Figure | tt | Slow corner | Note |
|---|---|---|---|
| clock to wordline (ns) | 0.82 | 1.31 at ss, -40 C | timing bench at ss, model bench at tt |
| wordline to sae (ns) | 0.39 | 0.61 at ss, 125 C | the same |
| sae to output (ns) | 0.51 | 0.93 at ss, -40 C | the same; the amplifier's budget is 0.35 ns |
| largest trim step next to the calibrated code (mV) | 1.98 to 2.39 | 3.51 to 3.85 at ff | offset bench, 20 samples |
| smallest trim step next to the calibrated code (mV) | 0.73 | 0.41 at ff | offset bench, 20 samples |
| bitline droop at sae of a window strike (mV) | 308 | 374 at ss | seu bench, against the same read with no strike |
| calibrated code of the eight columns, no mismatch | 15 | 14 to 16 | macro bench |
| active power at the other corners (mW) | | 0.64 at ff | macro bench, not a row |

The power bench with the extracted column slice in place of its schematic columns (ngspice by
hand at tt, 2026-12-25) gives 4.39 pJ a cycle in the alternating window: the column slices
(amplifiers, precharge and write, two cells each) 2.27, the other cells 0.15, decoder and drivers
0.26, timing generator 1.07, registers and clock 0.58, outputs 0.06. On schematic blocks alone
(`signoff sim signoff/meisa.toml power --corner tt`) the eight amplifiers take 0.89 pJ a cycle,
0.22 pJ a read each, within the 0.45 pJ budget.

The crossings of the ranges that the corners leave out are in doc/crossings.md, the trim
characterisation in doc/trim_corners.md, and the runs that show each row can fail in
doc/broken_copies.md. Parts not yet built and figures not yet met are listed in `signoff/pending`,
which CI prints.

## Run time

The CI run of f1ca7c0 on a clean clone (2026-12-25) took 35.8 minutes of wall time on 8 cores and
227 CPU minutes (user 13,564 s, system 71 s), against the 200 CPU minutes that CI must stay within
and the 30 minutes it aims at (signoff/pending, ci_time); the run of 832bd51, with the switch-unit
trim, took 252. Each bench's CPU time (user plus system) was read every 10 s from its processes
during the run of f1ca7c0, so a run shorter than that may be missed.

| Bench | Runs | CPU a run | CPU in the CI run |
|---|---|---|---|
| macro (trapezoidal rule, xtrtol=4) | 5 corners | 23.7 to 25.4 min | 123.2 min |
| offset | 100 samples | about 25 s on average | 41.1 min |
| seu | 5 corners | 4.6 to 5.1 min | 24.5 min |
| timing | 3 | 2.5 to 2.8 min | 7.9 min |
| sense_memory | 5 corners | 0.8 to 0.9 min | 4.5 min |
| model | tt, and again under its planted fault | about 2.4 min | 4.8 min |
| slice_rw (column slice) | 5 corners, and 5 under the planted fault | about 11 s | 1.9 min |
| flow, logic, reset, rnm, leakage, layout, DRC, LVS, extraction, tests | | | about 19 min |

The power bench is not part of CI, since no row reads it; it took 3.6 CPU minutes at tt.
`make crossings` took 19.2 CPU minutes and `make trim-corners` 51 CPU minutes (25 minutes of wall
time on three processes), both on the present amplifier. `make calibration-yield` takes about 1
CPU second.

## Running it

The project needs ngspice with the OSDI PSP models of the PDK, Icarus Verilog, Tcl 8.6, Magic,
netgen, KLayout, OpenROAD and Yosys with its slang front end, OpenROAD-flow-scripts under
`$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`, all present on the project's machines.
It also needs `signoff`, the project's sign-off command, which runs every bench at every corner on
the extracted core and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

```
make sim      # the main job: the whole macro on transistors at typical
make check    # the tests: own tests, the layout, then signoff run on every configuration
```

`make sim CORNER=ss` runs the macro at another corner. `make layout` draws the bitcell and the
column slice into build/layout, and `make layout-png` redraws the two plots in doc/ from them with
KLayout (Magic's own plot command did not render cells read back from GDS). `make trim-corners`
repeats the sense amplifier's trim characterisation and rewrites `doc/trim_corners.md`, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
into build/crossings (doc/crossings.md). `make calibration-yield` runs 2000 calibrations a corner
through the model and the controller RTL in Icarus. `make datasheet-plots` redraws the datasheet's
curves from the last `signoff run signoff/meisa.toml`, with matplotlib installed into a venv under
build/ from doc/plots/requirements.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the column and core levels |
| layout/ | Magic Tcl that draws the bitcell and the column slice with the kit's device generators |
| rtl/ | the calibration controller and its d_cosim shell |
| model/ | the real-number SystemVerilog model of the core and its Icarus benches |
| flow/ | the controller through the stock OpenROAD flow on sg13g2_stdcell |
| benches/ | ngspice decks and Tcl command benches; benches/lib holds shared parts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, outside CI |
| tests/ | tests of the project's own measurement code (`tclsh tests/all.tcl`), test cases and planted faults |
| doc/ | datasheet, design review, design failures, rows shown to fail, trim characterisation, crossings and plots |

## Known limitations

A strike that lands while a wordline is up, on the read cell or on another cell of its column,
moves charge between the struck node and a floating bitline. The struck word is kept and every
later read is right, at every corner, but the read in progress can be wrong: at sae the bitline
drooped by up to 374 mV for a strike on the read cell and 224 mV for one on another cell (ss), and
5 of the 8 reads in progress were right at ss and 6 at sf. The scrub read of later work corrects
such a read.

A cell that has never been written can sit with q and qn both low and vl and vr both high, drawing
crowbar current, until its first write. The macro must be written before its power is judged.

Hold leakage at ff is 47.7 nA a bit, over the 5 nA stretch limit. Strikes on the inner nodes vl and
vr are not recovered at most corners (seu_inner, stretch). Read access at ss is 2.75 ns, within
the limit but above the 2.5 ns that the design aimed at, and the amplifier takes 0.93 ns from sae to
dout there against its 0.35 ns budget. The trim's weights are not exactly binary on the drawn slice,
since each bit's switches and wiring add charge that does not scale with the bit: at ff the largest
step next to the calibrated code is 3.51 to 3.85 mV over 20 samples, while the step from code 15 to
16 falls to 0.24 mV in one of them. The offset after calibration stays within one step.

The CI run takes more than the 200 CPU minutes that it must stay within (signoff/pending,
ci_time).
