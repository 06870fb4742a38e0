# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs.

## Bitcell

**Strike on q flipped the cell at P3/N3 = 4.5.** With N3 at 0.3/0.13 um and P3 at 1.35 um, a 50 fC strike on q flipped the cell at every corner except ff. The strike clamps q about 0.9 V above vdd for roughly 100 ps, which overdrives N3 and pulls vl under P4's threshold. N3 and N4 went to 0.15/0.2 um and P3 and P4 to 1.5 um, so the second pull-up ratio is now about 15 rather than the paper's 4.5.

**Read bump on vr at ff with minimum-length N4 and N7.** The bump reached 0.41 V at ff and the read noise margin fell to 155 mV over 20 samples, and at sf one sample never flipped within 1.08 V. N3, N4, N7 and N8 are now 0.2 um long.

**RNM bitlines sagged behind a 1 um precharge device.** The DC read current pulled the bitlines 0.3 V low and hid the read bump. The bench holds the bitlines at vdd through 10 ohm instead.

**A never-written cell sits at a saddle.** Starting from (q qn vl vr) = (0 0 1 1), or with every node at mid-rail, the cell stays at q = qn = 0.085 V with vl and vr near vdd for microseconds, drawing crowbar current through P1 and N1. It is not a storage state and the first write clears it, but strike studies must judge a cell by q - qn at full swing, not by q alone.

## Benches

**Strike peak time missed on an exact time point.** `meas ... when v=peak` fails when the peak falls on a time point, so the peak time is taken from the `at=` of the max measure.

**Tcl accepted nan as a number.** `string is double` takes `nan`, so number parsing uses an explicit pattern.

**Kit cells are absent from a command bench's netlist.** `$SIGNOFF_NETLIST` holds only the listed cells, so the rnm bench holds its wordline with a PMOS pull-up of its own rather than a kit inverter.

**ngspice ran every analysis twice.** In batch mode a deck with both a `.tran` card and `run` in its control section simulates twice, and `.meas ... param=` fails on the second pass ('insertnumber: fails'). Decks now start the transient from the control section and compute derived figures with `let`.

**d_cosim stopped with 'timestep too small'.** Without a maximum step the run stopped at a digital event. Every transient now sets one.
