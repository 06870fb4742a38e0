# MEISA datasheet

MEISA is a 16-word by 8-bit static memory for IHP SG13G2 at 1.2 V, made to hold safety state and
configuration in an automotive microcontroller. A particle strike of 50 fC on either storage node
of a bit is recovered, and the word reads back right afterwards. The macro runs at 100 MHz from
1.08 to 1.32 V and from -40 to 125 C.

Each bit is a WARH 12T latch (the WARH 12T cell paper, section 2.1), whose second, cross-coupled
PMOS pair holds the inner nodes vl and vr while q or qn is struck. Each of the eight columns has a
StrongARM sense amplifier whose offset is trimmed at power-up by a 5-bit binary-weighted cap_cmim
array on its integrating nodes, and a SystemVerilog controller finds each column's code before the
macro raises ready.

All figures below name the run that made them and whether they come from the model, the schematic
or an extracted layout. The column slice (two bitcells, precharge and write driver, sense
amplifier with its trim) and the bitcell are drawn, and their extracted netlists (capacitance
only) are what the sign-off runs simulate. The decoder, wordline drivers and timing generator are
schematic with estimated wire loads.

## Block diagram

```
 addr[3:0] din[7:0] we ce        clk  rst_n
     |        |     |  |          |     |
 +---v--------v-----v--v--+   +---v-----v-------------+
 | input registers         |   | calibration controller |
 | (kit sg13g2_dfrbp_1)    |   | cal, trim[39:0], ready |<---- sa_out[7:0]
 +---+--------+-----+--+---+   +---+-------------------+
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

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | 100 MHz clock, rising edge active |
| rst_n | input | asynchronous reset, active low; calibration starts when it is released |
| ce | input | access enable, sampled on the rising edge |
| we | input | write enable, sampled on the rising edge |
| addr[3:0] | input | word address, sampled on the rising edge |
| din[7:0] | input | write data, sampled on the rising edge |
| dout[7:0] | output | read data, valid at most 4 ns after the rising edge and held until the next read |
| ready | output | high once calibration is done; accesses sampled before it are ignored |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operation

After rst_n is released the controller synchronises it in two cycles and then calibrates for 30
cycles. It holds cal high, which keeps every wordline low and fires all eight amplifiers each cycle
on precharged, equalized and then released bitlines, as in a read. For each trim bit from the MSB
it applies the trial code, drops the first decision (its trim switches were still settling), takes
five more and keeps the bit where at least three favour bl. ready rises on the 32nd rising edge
after the release, and the controller then gates its own clock off. An access sampled before
ready, or on the edge that raises it, is ignored, so the first access must be sampled on the edge
after ready is seen high.

Precharge is on while clk is low. On a rising edge with ce high the input registers capture the
access, and a replica of the register and address path releases precharge and raises the wordline
enable once the new address has reached the predecoders. A write drives the bitline that goes low
through the write driver. A read fires sae after a delay chain, and the amplifier's SR latch drives
dout through a buffer until the next read. On the falling edge the wordline, the write enable and
sae fall, and precharge returns only after the wordline is low.

The diagram shows rising edges counted from the release of rst_n. Calibration fires sae on
every cycle with all wordlines low. ready rises after edge 32, a write to word W is sampled on
edge 33 and a read of it on edge 34, and dout changes at most 4 ns after edge 34.

```
edge        1   2   3        31  32  33  34  35
clk       _|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_|‾|_
cal       ‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾|______________
ready     _____________ ... _______|‾‾‾‾‾‾‾‾‾‾‾‾‾‾
sae       ___|‾|_|‾|_|‾ ... |‾|_|‾|_________|‾|___
ce        _____________ ... ________|‾‾‾‾‾‾‾|_____
we        _____________ ... ________|‾‾‾|_________
wl[W]     _____________ ... ____________|‾|_|‾|___
dout      ============= ... ==================X===
                                        write read
```

The controller's trim codes change one flip-flop clock-to-output after an edge and settle before
sae. A code of 0 or 31 after the search means the trim range was short. The controller keeps such
a code and raises ready anyway.

## Electrical characteristics

Figures are from the CI run of f1ca7c0 on a clean clone (`signoff run signoff/meisa.toml`, its
table in build/signoff/meisa/spec), 2026-12-25. "Extracted" means the drawn slice and bitcell with
wiring capacitance and the rest schematic; the logic rows come from Icarus and the flow.

| Row | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| function, checkerboard and inverse (bits) | at least 256 | 256 | 256 | 256 | 256 | 256 | macro bench, extracted, controller in d_cosim |
| calibration done before the first access | 1 | 1 | 1 | 1 | 1 | 1 | macro bench, extracted |
| strikes on q and qn in hold recovered | at least 4 | 4 | 4 | 4 | 4 | 4 | seu bench, extracted |
| window strikes, word kept and later reads right | at least 8 | 8 | 8 | 8 | 8 | 8 | seu bench, extracted |
| offset after calibration, largest of 20 (mV) | at most 4 | 1.44 | 1.06 | 2.88 | 1.12 | 2.03 | offset bench, extracted |
| codes left to the nearer end of the trim range, least of 20 | at least 1 | 11 | 6 | 12 | 8 | 10 | offset bench, extracted |
| threshold shift after a forced decision (steps) | at most 0.2 | 0.037 | 0.019 | 0.038 | 0.002 | 0.013 | sense_memory bench, extracted |
| read noise margin, least of 20 (mV) | at least 100 | 353 | 451 | 227 | 452 | 228 | rnm bench, extracted cell |
| wordline of a write asked for before ready and on its edge (V) | at most 0.1 | 0.0032 | 0.0021 | 0.0048 | 0.0026 | 0.0029 | macro bench, extracted |
| active power (mW) | at most 0.5 at tt | 0.457 | 0.359 | 0.639 | 0.375 | 0.377 | macro bench, extracted; only tt is a limit |
| read access, clock to dout (ns) | at most 4 at ss | 1.73 | 2.75 (-40 C), 2.75 (125 C) | | | | timing bench (ss), model bench (tt), extracted |
| write time (ns) | at most 1.0 at ss | | 0.74 (-40 C), 0.91 (125 C) | | | | timing bench, extracted |
| read time, wordline to blb 50 mV down (ns) | reported | | 0.140 (-40 C), 0.143 (125 C) | | | | timing bench, extracted |
| highest other wordline in back-to-back accesses (V) | at most 0.1 | | 0.0012 | 0.0019 | | | timing bench, extracted |
| hold leakage a bit (nA) | at most 5 at ff (stretch) | | | 47.7 | | | leakage bench, extracted cell |
| model against transistors, read access (%) | at most 15 at tt | 0.46 | | | | | model bench |
| bitline split at sae (mV) | at least 200 at tt | 462 | | | | | model bench |
| controller bench failures | 0 | 0 | | | | | Icarus, model and RTL |
| controller outputs unknown after reset | 0 | 0 | | | | | Icarus, model and RTL |
| routing and rule violations of the controller | 0 | 0 | | | | | stock OpenROAD flow |
| setup and hold slack, slow corner, 5% derate (ns) | at least 0 | 4.11 and 0.36 | | | | | stock OpenROAD flow |
| setup and hold slack, fast corner, 5% derate (ns) | at least 0 | 4.51 and 0.13 | | | | | stock OpenROAD flow |

Strikes on vl or vr alone (a stretch row) are recovered in 3 of 4 cases at ff and in none at the
other corners.

## Strike immunity

The seu bench (one extracted column slice, 14 further extracted cells, schematic drivers and timing,
CI run of f1ca7c0) strikes 50 fC on one node at a time, with the double-exponential current of
10 ps rise and 100 ps fall. Hold strikes land with precharge on and every wordline low. Window
strikes land between the wordline's rise and sae, on the read cell or on another cell of the same
column. "Kept" means the struck word is kept, reads back right after a read of the opposite bit,
and every later read is right; "read right" means the read in progress returned its word.

| Strike | Node | Stored bit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| hold | q | 0 | kept | kept | kept | kept | kept |
| hold | q | 1 | kept | kept | kept | kept | kept |
| hold | qn | 0 | kept | kept | kept | kept | kept |
| hold | qn | 1 | kept | kept | kept | kept | kept |
| hold | vl | 0 | lost | lost | kept | lost | lost |
| hold | vl | 1 | lost | lost | kept | lost | lost |
| hold | vr | 0 | lost | lost | lost | lost | lost |
| hold | vr | 1 | lost | lost | kept | lost | lost |
| read window, read cell | q | 0 | kept, read right | kept, read right | kept, read right | kept, read right | kept, read right |
| read window, read cell | q | 1 | kept, read right | kept, read wrong | kept, read right | kept, read wrong | kept, read right |
| read window, read cell | qn | 0 | kept, read right | kept, read right | kept, read right | kept, read wrong | kept, read right |
| read window, read cell | qn | 1 | kept, read right | kept, read right | kept, read right | kept, read right | kept, read right |
| read window, other cell | q | 0 | kept, read right | kept, read right | kept, read right | kept, read right | kept, read right |
| read window, other cell | q | 1 | kept, read right | kept, read right | kept, read right | kept, read right | kept, read right |
| read window, other cell | qn | 0 | kept, read right | kept, read wrong | kept, read right | kept, read right | kept, read right |
| read window, other cell | qn | 1 | kept, read right | kept, read right | kept, read right | kept, read right | kept, read right |

A window strike moves the bitline that should stay high by up to 308 mV at sae at tt and 374 mV at
ss, against the same read with no strike. The plot below shows a hold strike on q of the extracted
cell at tt, made by `make datasheet-plots` in a run of its own.

![A 50 fC strike on q at 1 ns: q, qn, vl and vr return to their states](datasheet_strike.png)

## Offset before and after trim

Each amplifier's offset is trimmed by 31 units of the kit's smallest cap_cmim (a 1.145 um square,
about 2.15 fF) on its integrating nodes dn and dp. Bit k moves 2^k units between the two through a
pair of PMOS switches of 0.15 um times 2^k, onto dn when it is set, so a larger code favours blb.
The units' top plates share one node, which ten more units take to vss and a precharge device holds
at vdd while sae is low. A unit then adds about 0.52 fF to its side, and a code step moves about
1 fF between the sides.

The offset bench (signoff/meisa.toml, extracted slice) runs 20 fixed-seed mismatch samples at
each corner. For each sample it fires the amplifier once at every code of the controller's search,
at calibration timing, and then finds the offset at the final code and its neighbours and at codes
15 and 16, whose mean is the offset before trim. Figures are from the CI run of f1ca7c0.

| Corner | Before trim (mV) | After calibration, largest (mV) | Step next to the code (mV) | Smallest step (mV) | Codes left to the nearer end, least |
|---|---|---|---|---|---|
| tt | -7.4 to 7.0 | 1.44 | 1.98 to 2.39 | 0.73 | 11 |
| ss | -4.9 to 7.5 | 1.06 | 0.79 to 1.45 | 0.51 | 6 |
| ff | -10.0 to 7.2 | 2.88 | 3.51 to 3.85 | 0.41 | 12 |
| sf | -5.5 to 7.4 | 1.12 | 1.31 to 1.58 | 0.50 | 8 |
| fs | -9.1 to 6.3 | 2.03 | 1.95 to 2.29 | 1.02 | 10 |

The specification allows 4 mV after calibration at every corner. The search leaves a residual of
up to one step, which is largest at ff. The weights are not exactly binary on the drawn slice, since
each bit's switches and wiring add charge that does not scale with the bit, so the steps differ
from code to code: the step from code 15 to 16 can be much smaller than its neighbours (0.24 mV at
ff in one sample). The search still ends within one step of the crossing.

![Sense amplifier offset before trim and after calibration over 20 mismatch samples at each corner](datasheet_offset.png)

## Read access

At ss, 1.08 V, the read takes 1.31 ns from the clock to the wordline, 0.50 ns from the wordline to
sae at -40 C, and 0.93 ns from sae to dout, 2.75 ns in all, and 2.75 ns at 125 C (timing bench,
extracted slice). At tt the model bench's transistor read gives 1.73 ns and the model 1.72 ns.
Inputs are sampled on the rising edge with the kit's flip-flops, whose setup and hold times apply
at the pins.

![Read access by corner and temperature](datasheet_access.png)

## Power

At tt, 1.2 V and 27 C, with reads and writes alternating at 100 MHz after calibration, the macro
takes 0.457 mW on transistors (active_power, extracted slice and bitcell), and the routed
controller 0.014 mW more (the flow's power report at the activity of the same window, with its
clock gate closed and sa_out moving a quarter of the cycles). Their sum, 0.471 mW, is held to 0.5 mW
by a goal of the sign-off configuration.

The split by block comes from the power bench, a copy of the macro's window with one supply for
each block group, run by hand at tt with the extracted column slice in place of its schematic
columns (2026-12-25). It gives 4.39 pJ a cycle, 0.439 mW, against the macro's figure above, which
also counts the 14 further cells of each column as real cells.

| Block group | Energy a cycle (pJ) |
|---|---|
| column slices: sense amplifiers, precharge and write, two cells each (extracted) | 2.27 |
| other cells of the columns | 0.15 |
| decoder and wordline drivers | 0.26 |
| timing generator | 1.07 |
| input registers and clock | 0.58 |
| dout buffers, 10 fF each | 0.06 |
| total | 4.39 |

On schematic blocks alone (`signoff sim signoff/meisa.toml power --corner tt`) the eight
amplifiers take 0.89 pJ a cycle, 0.22 pJ a read each. The rest of the slices' 2.27 pJ goes to
the bitlines, the cells and the drawn wiring.

## Area

| Part | Area | Source |
|---|---|---|
| bitcell (warh12t) | 42.5 um2 | drawn, bounding box |
| column slice: two bitcells, precharge and write driver, sense amplifier with trim | 2895 um2 | drawn, bounding box |
| calibration controller | 12,523 um2 of core at 50% utilisation | routed by the stock OpenROAD flow on sg13g2_stdcell |

The column slice is the only drawn part of the core. The decoder, wordline drivers, timing
generator and input registers are schematic, so no macro area is given yet.

![Column slice layout](layout_column_slice.png)

## Model

`model/meisa.sv` (module meisa_model) is a real-number SystemVerilog model of the core with the
core's ports, for simulation at chip level with the controller RTL. A read's clock-to-data time is
t_clk_wl + t_wl_sae + t_sae_out, and the bitline split at sae is split_rate_mv_per_ns x t_wl_sae. A
column's offset at code k is its untrimmed offset plus (k - 15.5) steps, positive when bl must lie
above blb, and a stored bit reads wrong when the split does not exceed the offset that works
against it. During calibration every rising edge fires all eight columns on equal bitlines, and an
access before ready is ignored. The parameters are read from the file named by the plusarg
`+meisa_params=FILE`, one `name value` a line:

| Parameter | Unit | At tt, CI run of f1ca7c0 |
|---|---|---|
| t_clk_wl | ns | 0.825 |
| t_wl_sae | ns | 0.388 |
| t_sae_out | ns | 0.508 |
| split_rate_mv_per_ns | mV/ns | 1190 |
| step_mv | mV | 1.54 |
| untrimmed_mv_0 to untrimmed_mv_7 | mV | 0.64 for each column (no mismatch) |

The model bench takes these from block runs at the corner and compares the model's read access
with a transistor read of a column: 1.721 ns against 1.729 ns at tt, an error of
0.46 %, against the specification's 15 %. `make calibration-yield` runs 2000 calibrations a
corner through the model and the controller RTL, with untrimmed offsets drawn from the spread that
the offset bench found on the extracted slice (mean 1.09 mV and sigma 3.31 mV at ss with a 1.45 mV
step, -0.81 and 4.16 mV at ff with a 3.85 mV step, the largest next to the code). Every column
ended inside the range, with a largest residual of 1.45 mV at ss and 3.85 mV at ff, one step each
(the run of 2026-12-25, 1 CPU second).

## Stability and start-up

The design holds no feedback amplifier and no self-biased block. The sense amplifier is a clocked
latch and every bias is a rail, so no stability or start-up figure applies.

## Known limitations

- A strike that lands while a wordline is up, on the read cell or on another cell of its column,
  moves charge between the struck node and a floating bitline. The struck word is kept and every
  later read is right at every corner, but the read in progress can return the wrong bit
  (of the 8 window strikes of the seu bench, 5 reads in progress were right at ss and 6 at sf, all 8 elsewhere). A safety-critical word should be read twice.
- A strike on the inner nodes vl or vr alone is not recovered at most corners (seu_inner, a
  stretch row of the specification: 3 of 4 recovered at ff, none elsewhere).
- Hold leakage at ff, 1.32 V and 125 C is 47.7 nA a bit against the stretch aim of 5 nA.
- A cell that has never been written can sit with q and qn both low and vl and vr both high,
  drawing crowbar current, until its first write. Write every word before relying on its content
  or judging the macro's power.
- Read access at ss is 2.72 to 2.75 ns, within the 4 ns limit but above the 2.5 ns that the
  design aimed at; the amplifier takes 0.93 ns from sae to dout there.
- Only the column slice and the bitcell are drawn, and their extraction is capacitance only. The
  decoder, wordline drivers, timing generator and input registers are schematic with estimated
  wire loads, and the 14 further cells of each column are the extracted bitcell.
- The model's parameters come from runs without mismatch at tt, where the model bench runs in CI.
