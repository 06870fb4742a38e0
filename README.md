# MEISA

MEISA is a 16-word by 8-bit SRAM macro for IHP SG13G2 at 1.2 V that keeps its data through a
50 fC particle strike on a storage node. It holds safety state and configuration in an automotive
microcontroller, from 1.08 to 1.32 V and -40 to 125 C at 100 MHz.

Each bit is a WARH 12T latch (the WARH 12T cell paper, section 2.1). Its second, cross-coupled PMOS
pair holds the inner nodes vl and vr while q or qn is struck, so the struck node is pulled back. Each
of the eight columns has its own precharge and equalize, NMOS write driver and StrongARM sense
amplifier. The amplifier's offset is trimmed by a 5-bit binary-weighted array of switch units on its
latch outputs, and the code is found at power-up by a SystemVerilog controller that fires every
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

## Results

Every figure below is from schematic netlists with estimated wire loads, because no block is drawn
yet. They come from the whole `signoff run signoff/meisa.toml` that CI ran on 2026-12-23, whose
table it leaves in build/signoff/meisa/spec/table.md. Figures at tt that the sign-off does not ask
for there come from `signoff sim signoff/meisa.toml BENCH --corner tt` runs of the same day.

| Row | Limit | tt | Worst of the five corners | Status |
|---|---|---|---|---|
| function, checkerboard and inverse (bits) | at least 256 | 256 | 256 at every corner | met |
| calibration done before the first access | 1 | 1 | 1 at every corner | met |
| seu, strikes on q and qn recovered | at least 4 | 4 | 4 at every corner | met |
| seu_inner, strikes on vl and vr recovered (stretch) | at least 4 | 2 | 2 (3 at ff) | missed |
| offset_trimmed (mV, 20 samples a corner) | at most 4 | 2.27 | 4.06 at ss (sample 15) | missed at ss, and 5 samples at sf gave no value |
| offset_untrimmed (mV, stretch) | printed | 12.2 | 12.7 at sf | printed |
| trim_range, codes left at the nearer end | at least 1 | 11 | 8 at ss | met where measured |
| read_access (ns), ss at -40 and 125 C | at most 4 | 2.06 | 3.31 at ss, -40 C | met |
| write_time (ns), ss at -40 and 125 C | at most 1.0 | 0.30 | 0.51 at ss, 125 C | met |
| read_time (ns, stretch) | reported | 0.046 | 0.082 at ss, 125 C | reported |
| read_noise_margin (mV, 20 samples a corner) | at least 100 | 343 | 221 at fs (sample 19) | met |
| active_power (mW), tt only | at most 0.5 | 0.544 | | missed |
| hold_leakage (nA a bit, stretch), ff only | at most 5 | 0.18 | 47.8 at ff | missed |

The project's own rows hold the cases of the design review (doc/design_review.rst).

| Row | Limit | Worst | Status |
|---|---|---|---|
| seu_read_window, strikes on qn of the selected cell with its wordline up, word kept | at least 3 | 3 at every corner | met |
| seu_read_in_window, the read in progress returns the word | at least 3 | 3 at every corner | met |
| wordline_back_to_back (V), ss at -40 and 125 C | at most 0.1 | 0.0002 | met |
| wordline_back_to_back_fast (V), ff | at most 0.1 | 0.0004 | met |
| ready_edge_ignored, a write on the edge that raises ready never starts | at least 1 | 1 at every corner | met |
| ready_edge_wordline (V) | at most 0.1 | 0.0003 at ff | met |

Other printed figures, from the same runs:

| Figure | tt | Slow corner | Note |
|---|---|---|---|
| bitline split at sae, macro (mV) | 898 | 610 at sf | smallest over all reads and columns |
| clock to wordline (ns) | 1.10 | 1.77 at ss, -40 C | timing bench |
| sae to output (ns) | 0.50 | 1.03 at ss, -40 C | timing bench |
| trim step (mV) | 1.8 to 2.4 | 1.3 to 2.3 at ss | offset bench, codes 15 to 16 |
| bitline droop of a strike on an unselected cell (mV) | 117 | 191 at sf | read in progress wrong at ss and sf |
| calibrated codes of the eight columns, no mismatch | 15 | 14 to 16 | macro bench |

Rows not yet met and parts not yet built are listed in `signoff/pending`, which CI prints.

## Run time

The last CI run, on a clean clone, took 80 minutes on 8 cores and 628 CPU minutes, against the
30 minutes that CI aims at.
The benches take one core each. Times are wall times of single runs under that CI load.

| Bench | Runs | Time a run |
|---|---|---|
| macro | 5 corners | 34 min |
| seu | 5 corners | 15 min |
| offset | 100 samples | 4.5 to 5 min |
| timing | 3 | 6 min |
| ready_edge | 5 corners | 4.4 min |
| rnm | 100 samples | 2 s |
| leakage | 1 | under 1 s |

Before the first full macro run at ss, a run of its first 20 ns there took 44 s of CPU.

## Running it

The project needs ngspice with the OSDI PSP models of the PDK, Icarus Verilog, Tcl 8.6, Magic,
netgen and KLayout, and the IHP SG13G2 PDK under `$PDK_ROOT`, all present on the project's
machines. It also needs `signoff`, the project's sign-off command, which runs every bench at every
corner on the extracted core and holds each figure to the specification. Its last line is the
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
into build/crossings (doc/crossings.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the column and core levels |
| layout/ | Magic Tcl that draws the bitcell and the column slice with the kit's device generators |
| rtl/ | the calibration controller and its d_cosim shell |
| benches/ | ngspice decks and Tcl command benches; benches/lib holds shared parts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, outside CI |
| tests/ | tests of the project's own measurement code (`tclsh tests/all.tcl`), test cases and planted faults |
| doc/ | design review, design failures, rows shown to fail, trim characterisation, crossings and layout plots |

## Known limitations

A strike that lands on an unselected cell while a wordline of its column is up moves charge from
the struck node onto the floating bitline. The cell keeps its word, but the read in progress can be
wrong, and it was at ss and sf. The seu bench prints the bitline droop of such a strike (droop_mv).
The scrub read of later work corrects it. A strike on the selected cell itself left both the word
and the read in progress correct at every corner.

A cell that has never been written can sit with q and qn both low and vl and vr both high, drawing
crowbar current, until its first write. The macro must be written before its power is judged.
