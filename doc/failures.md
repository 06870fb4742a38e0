# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs.

## Bitcell

**Strike on q flipped the cell at P3/N3 = 4.5.** With N3 at 0.3/0.13 um and P3 at 1.35 um, a 50 fC strike on q flipped the cell at every corner except ff. The strike clamps q about 0.9 V above vdd for roughly 100 ps, which overdrives N3 and pulls vl under P4's threshold. N3 and N4 went to 0.15/0.2 um and P3 and P4 to 1.5 um, so the second pull-up ratio is now about 15 rather than the paper's 4.5.

**Read bump on vr at ff with minimum-length N4 and N7.** The bump reached 0.41 V at ff and the read noise margin fell to 155 mV over 20 samples, and at sf one sample never flipped within 1.08 V. N3, N4, N7 and N8 are now 0.2 um long.

**RNM bitlines sagged behind a 1 um precharge device.** The DC read current pulled the bitlines 0.3 V low and hid the read bump. The bench holds the bitlines at vdd through 10 ohm instead.

**A never-written cell sits at a saddle.** Starting from (q qn vl vr) = (0 0 1 1), or with every node at mid-rail, the cell stays at q = qn = 0.085 V with vl and vr near vdd for microseconds, drawing crowbar current through P1 and N1. It is not a storage state and the first write clears it, but strike studies must judge a cell by q - qn at full swing, not by q alone.

## Sense amplifier and trim

**Trim step about 30 times too large.** The first cut gave 63 mV a step at tt. With a strong tail and almost no capacitance on the integrating nodes, the input pair was in triode while the outputs fell, so the output caps acted directly. 110 fF cap_cmim on each integrating node, 100 fF fixed load on each output node and a wider input pair brought the step to about 2 mV.

**SR latch on the latch outputs gave an offset that followed the last decision.** The NAND gates loaded the two output nodes differently depending on their state, about 30 mV worth. Small inverters now sit between the latch outputs and the SR latch.

**Kickback starved the input pair at ss.** When sae fires, the input pair's channel charge pulls the floating bitlines down by about 0.4 V. At ss and -40 C near-threshold decisions then took more than 2 ns. The input pair went from 3.1 to 2.3 um2 of W L, and decisions are read 3.7 ns after sae against half supply.

**Trim steps were not binary.** Single switches scaled in width carry junction and narrow-width parasitics that do not scale, so steps alternated between 3.3 and 2.0 mV and the 15 to 16 step hid a mean step of 4.3 mV at ff. Each bit now repeats one unit switch (0.15/0.5 um) with each unit cap.

**Trim weights of the drawn slice were far from binary.** Each bit's switches met on one top plate node, wired to a cap_cmim stack or group on the capacitor rows. The extracted wiring put 2.0, 2.6, 4.5, 7.8 and 14 fF on the top nodes of bits 0 to 4 and about 2.3 fF on each inner plate of the series stacks, against a 0.54 fF unit, so the sum of bits 0 to 3 outweighed bit 4. A second layout gave every unit its own top node and an NMOS gate capacitor, but the Metal2 from the switches to the capacitor rows still added 1.6 to 2.1 fF to each unit. The unit is now two PMOS switches of 0.5/0.13 um in series whose shared contact is the top node, with no capacitor: 0.18 to 0.20 fF of extracted wiring on each of the 31 top nodes, against a unit of about 1.2 fF.

**The kit's gate contact joined two bits' gates.** With the gate contact moved 0.3 um off the diffusion, the generator's Metal1 over the contact spans its device, so the gates of two devices abutted on one diffusion touch. Each bit of the trim row now has a diffusion of its own, 1 um from the next.

**A gate capacitor measured as a junction.** The kit's MOS subcircuits take drain, gate, source and bulk in that order, and a capacitor written with its gate in the drain's place measured 0.14 fF for a 0.7/0.7 um device rather than about 6 fF. The capacitor sizing was redone before the capacitors were dropped.

**The drawn slice had about 16 mV of offset of its own.** The first extraction gave an untrimmed offset near -16 mV at tt with nominal devices, so the calibrated code sat at 27 to 31 and trim_range failed. The release left 15 mV on the bitlines, since bl ran next to the tail track (5.1 fF against 1.6 fF on blb) and blb next to pre_n (1.6 fF against 0.3 fF). With those balanced the offset stayed near -16 mV: runs of the offset bench with chosen coupling capacitors taken out of the extracted netlist showed that bl carried about 2.4 fF more to static nets (vss, vdd, wr_en) than blb, and on a 50 fF bitline each femtofarad of imbalance moves the input pair's kickback by several millivolts. The precharge block's tracks now put mid_bl beside bl and mid_blb beside blb with pre_n between them, and the amplifier's channel reads blb, tail, bl from the bottom. The nominal untrimmed offset is now about +3 mV at tt and ss (offset bench by hand on the extracted slice).

**Bit 0 weighed about 1.5 units on the extracted slice.** Its gate lines ran next to the outp and outn tracks with about 5.8 fF each, and its driver of one unit's width left them soft, so the outputs' fall moved the gates of bit 0 and changed what it loaded. The steps at ss were 1.0, 0.3 and 0.4 mV from code 8 to 9, 9 to 10 and 15 to 16. An empty track now separates the outputs from the gate lines, and the steps came out within 10 % of each other. The extracted outputs also carry about 43 fF of wiring and 13 fF between them, which halved the step against the schematic, so the unit switches went from 0.5 to 0.8 um to keep about 1 mV a step at ss.

**The drawn amplifier remembered its last decision again.** On the extracted slice at ss, nominal devices, the threshold after a decision for bl lay 0.31 mV above the one after a decision for blb, 0.27 steps against the 0.2 allowed, and a copy with both equalizers removed gave the same figure. The outn track ran beside the SR latch's inner node rn with 2.2 fF, and rn rests high or low by the last decision. The output latch's tracks now put outn beside outnb and outp beside outpb at either end, and the memory fell to 0.011 steps (sense_memory bench by hand on the extracted slice).

**Active power stayed at 0.545 mW on the drawn slice.** The amplifier carried 65 fF of fixed capacitance on each output and 60 fF on each integrating node, and the drawn wiring added about 43 fF to each output, so every read discharged about 170 fF on the losing output and 90 fF on each of dn and dp. The power bench with the extracted slice (ngspice by hand, tt) gave 5.23 pJ a cycle, the macro 0.545 mW. The fixed output capacitors are gone and the trim unit shrank from 0.8 to 0.3 um switches, so the unit keeps its share of the smaller output node; the integrating capacitors went from 60 to 30 fF and the tail from 8 to 5 um, whose longer integration takes back the step that the smaller capacitors gave up. The same bench gave 4.54 pJ a cycle and the macro 0.471 mW at tt (signoff sim macro --corner tt, extracted slice), with the largest step at ff 3.06 to 3.57 mV over 20 samples (signoff sim offset --corner ff). Switches of 0.25 um were tried first, but a device that narrow leaves no room for the kit's contact bar.

**Calibration ended up to three codes from the crossing.** The trim switches' gate drivers had one unit's width per unit switch (0.15 um for bit 0), and each bit's gate lines carry about 15 fF, mostly wire, so at fs the lines of bits 1 and 2 were still halfway when sae fired 0.6 ns after the trim flip-flop. The offset bench takes the search's decision at that timing, and at code 10 of fs sample 2 it still followed code 12: the CI run of 2026-12-24 (commit 64246cd) gave 5.96 mV after calibration there, against the 4 mV limit. The same cause had left ss sample 9 of the run before three codes away. Every bit now has the same drivers of 4 and 2 um, which settle the lines about 0.5 ns after the flip-flop at ss and -40 C (ngspice by hand on the extracted slice), and the worst offsets after calibration over 20 samples a corner are 1.65, 1.52, 2.88, 1.33 and 2.19 mV at tt, ss, ff, sf and fs (signoff sim offset at each corner, extracted slice).

**The trim drivers' vss stack shorted outp.** With the capacitors smaller, the switch drivers, placed above the capacitors, came down beside the amplifier's output tracks, and their Metal4 landing for vss sat on the Metal4 line that takes outp down to the trim row. LVS found outp merged with vss. The drivers now sit beside the output latch, above the amplifier's tracks. Each contact of the 0.3 um switches also needed a Metal1 pad of the layer's least area, held 0.185 um from the gate buses.

**A trim of switch diffusion was not the cap_cmim array.** The units above were two PMOS switches in series whose shared diffusion was the unit, so no trim bit switched a cap_cmim. The trim now moves cap_cmim units between dn and dp, and the entries below are its failures.

**One cap_cmim unit on one side stepped too far and lost the centre at ss.** The first schematic cut put the 31 units on dn through PMOS switches and a fixed bank of 16 on dp. At ss the switches lose their drive as dn falls, so the switched units counted for less than the fixed bank and the zero crossing moved past code 31, while at ff it sat at code 16 (trim characterisation deck by hand, nominal devices). Moving every unit between dn and dp keeps the crossing at 15.5 at every corner, but one 2.15 fF unit a side then stepped over 5.8 mV at ff, and two in series about 4.9 mV, of which the switches' own channel and junctions carried a third.

**Stacks with a middle node for each bit were far from binary once drawn.** Each bit had its units as pairs in series, one TopMetal1 sheet a bit for their middle plates, an island, a drop and a precharge device. The extracted slice at ff, nominal devices, stepped 4.18 mV next to code 14 and -1.19 mV from code 15 to 16 (`signoff sim signoff/meisa.toml offset --corner ff --samples 0`), since every bit's sheet, island and drop carried 1.1 to 2.4 fF that did not scale with the bit. All top plates now share one middle node, which ten divider units take to vss, so the charge of each unit is scaled by 10 / 41 and only the plates and switches belong to a bit.

**sae and the gate tracks coupled into the small bits.** The first drawing of the shared middle node ran sae and the gate tracks under the bits' plates and set the divider plate beside them. At ff the step from code 15 to 16 was -0.52 mV against 3.84 mV next to it. Runs of the offset bench on copies of that extracted netlist with chosen coupling capacitors removed gave +0.93 mV from 15 to 16 without the plates' coupling to the gate tracks and sae, and 3.06 mV for the largest step without their coupling to vss and vdd. The tracks now run clear of the plates with sae last, and the divider units stand at the left end beside bit 4 alone; the extracted slice then stepped 3.52 mV at most and 1.27 mV from 15 to 16 at ff.

**The offset bench's release split carried the trims' switching.** With the trim on dn and dp, a code change just before release reaches the floating bitlines through the input pair and moves their split by a few tenths of a millivolt that depend on the code. The release split, the average of the search's decisions, carried it, and at ff the coupling gain fitted against it came out negative and the bench stopped. The release split now comes from the search's first decision, whose trims hold the code that reset left.

**Eight divider units left too little range at ss.** With eight the extracted slice at ss stepped 0.55 to 1.39 mV, and sample 1 of 20, untrimmed at +12.6 mV, ended at code 0 (trim_range 0). Ten divider units give every bit more weight: at ss the least margin over 20 samples became 6 codes, and at ff the largest step next to the code, nominal devices, went from 3.52 to 3.68 mV (offset bench on copies of the working tree). Adding units changes the order of the mismatch draws, so sample 1 is not the same amplifier in both runs.

## Periphery

**A write at ff failed on the extracted slice.** With 2 um write devices the timing bench at ff wrote nothing: blb fell to 0.1 V, but the floating bl sagged from 1.32 to 0.15 V through the cell's q node before qn turned, and the cell went back to its old value. The same 2 um driver gave 1.10 ns of write time at ss, 125 C. At 3 um the write at ff completes and the write time at ss, 125 C is 0.91 ns (hand runs of the CI's timing decks with the new slice extracted).

**Precharge came out inverted.** pre_n was low during the access, so no write took place. An inverter after the gate fixed it.

**Decoder too slow at ss.** It took 0.45 ns at tt and about 0.65 ns at ss. Every stage is skewed toward the edge that selects a row, and the true and complement address buffers are split, which gives 0.53 ns at ss against 0.55 ns.

**Wordline fell too late for the precharge chain.** The skewed decoder let the wordline fall 0.75 ns after wl_en at ss, close to the old pre_n delay. The skew was eased and the pre_n falling-edge chain lengthened to three delay cells.

**wr_en rose with the wordline.** Taken from wl_en, it slowed the write. It now has its own gate from the replica signal and leads the wordline.

**pre_n glitched open in an idle cycle after an access.** It is now released by the replica address signal rather than by the clock.

## Benches

**Strike peak time missed on an exact time point.** `meas ... when v=peak` fails when the peak falls on a time point, so the peak time is taken from the `at=` of the max measure.

**Tcl accepted nan as a number.** `string is double` takes `nan`, so number parsing uses an explicit pattern.

**Kit cells are absent from a command bench's netlist.** `$SIGNOFF_NETLIST` holds only the listed cells, so the rnm bench holds its wordline with a PMOS pull-up of its own rather than a kit inverter.

**ngspice ran every analysis twice.** In batch mode a deck with both a `.tran` card and `run` in its control section simulates twice, and `.meas ... param=` fails on the second pass ('insertnumber: fails'). Decks now start the transient from the control section and compute derived figures with `let`.

**The controller stalled ngspice under d_cosim.** With Icarus behind d_cosim, a run made no progress once the controller's 40 trim bits began to change, while the same RTL ran at once in plain Icarus. The cause was an output port wider than 32 bits. The shells now split their outputs into ports of at most 32 bits, and the controller runs in Icarus as planned.

**d_cosim stopped with 'timestep too small'.** Without a maximum step the run stopped at a digital event. Every transient now sets one.

**The macro bench took about 70 minutes a corner.** A 150 ns run at tt took 10.5 minutes. ngspice cuts the truncation tolerance trtol from 7 to 1 in any circuit with XSPICE devices, so the analog steps shrank although the controller's bridges only switch on clock edges. `.options xtrtol=7` keeps the usual tolerance, KLU replaces the default sparse solver, and the maximum step went from 0.2 to 1 ns: a 60 ns run took 119 s of CPU in place of 242 s (hand runs of the generated deck at tt, gear, reltol 1e-3). The device evaluation of the PSP models is then 95 % of the time.

**xtrtol=7 stopped runs with 'timestep too small'.** With a 1 ns supply ramp the macro stopped at ss during the ramp; with a 3 ns ramp it still stopped at fs and sf, at 2.4 and 1.9 ns, and one offset calibration in 20, which starts from an operating point, stopped at its first time point. xtrtol=4 with the 3 ns ramp passed the first 20 ns at all five corners at nearly the same speed (hand runs of the generated decks). The offset bench keeps ngspice's own setting.

**The co-simulated controller counted clock edges that were not there.** The macro's accesses came one cycle early, and a front-end deck with the clock buffer came three cycles early. A display in a copy of the shell showed rising edges at 5.095 and 5.103 ns with no falling edge between: when the analog solver rejects a step after the clock's crossing, the Icarus bridge can hand Icarus the same edge again. Both shells now take their clock through benches/cosim/cosim_clock.sv, which passes a change of level on only 1 ns after the last one, and the front-end deck then gave rst_n, ready and the first access at 31, 346 and 361 ns, as plain Icarus does.

**The macro check judged levels against 0 V.** It took half of the supply's first sample, which the ramp holds at 0 V, so every dout read as 1 and the split at sae was taken at the start of the cycle (68 good bits at tt). It now takes the supply's last sample, and its tests include a ramped supply.

**The offset bench gave no value in 5 of 20 samples at sf.** In those samples the operating point at full supply failed through gmin and source stepping, and the first time step of the calibration or of a decision then stopped with 'timestep too small'. A supply ramp from 0 V avoided the operating point, but it leaves the floating plates of the switched-off trim capacitors near 0 V rather than at their leakage level, and it moved the step of a tt sample from 2.2 to 1.6 mV, so it was not kept. A `.nodeset` of stored words in the sixteen cells did not make the operating point converge. This is still open (signoff/pending).

**One ss sample kept 4.06 mV after calibration.** The step there was 2.32 mV, so the calibrated code did not sit next to the zero crossing of the offset. The calibration cycle and the bench's decision differ in what precedes sae (the previous decision and the code change), and the next step is to compare the two at that sample. This is still open (signoff/pending).

**The macro's operating point failed at ss with the equalized amplifier.** The run from an operating point at full supply, which replaced the supply ramp that had stopped with 'timestep too small' under xtrtol=7, did not converge at ss once the amplifier's outputs and integrating nodes were equalized. `.options rshunt=1e12` gives every node a path of 1 TOhm to ground, 1.2 pA at full supply, far below a cell's leakage, and the operating point then took 13 s.

**Benches lost their probes on the extracted slice.** The extracted netlist is flat, so the slice's nets are xsense_outp and xcell0_q where the schematic has xsense.outp and xcell0.q. signoff renames a probe only where the extracted instance starts its path, which the seu and timing decks' xone.xcolumn.xslice paths do not, and the command benches write their own decks. The seu and timing decks now name the slice's cell nodes as extracted, and the offset and sense_memory benches take the names from the netlist they are given.

**The offset bench's wide search fell short on a low-gain corner.** It turned 40 mV into a setting with the nominal coupling gain of 0.07, while the extracted slice at ss gives 0.035, so it spanned 20 mV and found no flip. It now refits the gain from its own ends and repeats once.

**The macro stopped with 'timestep too small' on the extracted slices.** At xtrtol=7 the run at tt stopped at 626 ns, and with 2 um write devices the run at ff stopped at 38.7 ns even at xtrtol=4. xtrtol=4 and the 3 um write driver ran all five corners to the end (CI run of 2026-12-24), at 27 to 29 CPU minutes a corner.

**The macro run stopped at sf.** With the amplifier's fixed output capacitors gone, the trapezoidal rule stopped with 'timestep too small' at 686.7 ns, during a decision, in the CI run of 2026-12-24 (commit 64246cd), and a copy with xmu=0.45 stopped at 566.6 ns. The same deck with gear ran through (46 CPU minutes by hand on a shared machine, 33 to 38 a corner in the CI run of ffc0836, against about 30 for the trapezoidal rule), and the macro bench now uses gear.

**CI took 296 CPU minutes against 200.** The macro bench took 179 of them on gear at xtrtol=4. Hand runs of its generated decks on 2026-12-24, with `rusage`, found the cause and three ways tried to cut it. Matrix load, that is the PSP models' evaluation, takes 92 % of the time, about 28 ms a Newton iteration for the macro's 3,400 transistors (8 us a transistor, four times the plan's estimate), and the run needs 4 to 5 iterations a time point and about 100 time points a cycle. (1) Tolerances on the first 200 ns at tt: xtrtol=7 took 16 % fewer iterations than 4, xtrtol=12 25 %, trap at xtrtol=7 35 %; abstol 1e-10, vntol 1e-5 and itl4 of 5 to 20 changed nothing, and chgtol 1e-13 stopped with 'timestep too small' at 96.7 ns. Removing the slice's 16 shorted dummy transistors, on a copy only, saved 6 %. (2) Whole runs: gear at xtrtol=7 took 33 CPU minutes at tt and at sf, gear at xtrtol=12 29 minutes at tt and stopped at sf at 806 ns, and trap at xtrtol=7 25 minutes at tt and at sf, with all codes 13 and active power 0.478 mW at tt (0.474 mW on gear at xtrtol=4). The macro bench now uses trap at xtrtol=7. Its highest bitline peak agreed with gear's at tt and sf (0.044 to 0.045 V above vdd on trap against 0.047 to 0.049 V on gear at xtrtol=7, read from the waves of those runs); trap puts 0.10 V of overshoot on the bench's we buffer output where gear puts 0.02 to 0.05 V; at ff, in the CI run of 832bd51, bl1 rose smoothly to 1.55 V, 0.23 V above vdd, at 900.9 ns after the falling edge, which has not been compared with a gear run at ff. (3) The offset bench: a decision is an operating point of about 85 iterations and a transient of 205 time points and 645 iterations, and a sample takes about 23 decisions, 9 of them at codes 15 and 16 for the untrimmed offset; no cut was found that keeps every figure measured. In the CI run of 832bd51 the macro took 23.6 to 25.2 CPU minutes a corner, 121 in all, and CI 252 CPU minutes against 296, still above 200 (signoff/pending, ci_time).

**The macro stopped at xtrtol=7 once the trim moved onto dn and dp.** With the cap_cmim array, the trapezoidal rule at xtrtol=7 stopped with 'timestep too small' at 237 ns at tt, 128 ns at ss and 213 ns at fs, while ff and sf ran through (`signoff run signoff/meisa.toml`, 2026-12-25). Hand runs of the same generated decks at xtrtol=4 ran all five corners in 24 to 26 minutes each on a loaded machine, with 256 good bits and calibration done, and the macro bench now uses xtrtol=4.

**Error lines of ngspice went unseen.** The command benches' shared runner looked for `Error` lines with the pattern `\b`, which in a Tcl regular expression is a backspace and not a word boundary, so it never matched and only ngspice's exit code stopped a bad run. The pattern uses `\y` now, and a test runs ngspice on a deck that prints an Error line and exits 0.

## Controller and flow

**The instance name `cell` stopped synthesis.** The slang front end takes `cell` as a keyword. The flow's clock gate names its kit cell `icg`.

**The clock tree's root buffer drove 16 leaves.** With CTS_BUF_DISTANCE at 100 the root buffer behind the clock gate drove 16 leaf buffers against the library's fanout limit of 8. At 50 the tree has three levels and no fanout violation.

**Case analysis did not stop the gated clock in the power report.** OpenSTA kept 1e8 toggles a second on the gated clock with `set_case_analysis 0` on the gate's enable. `set_power_activity -activity 0 -duty 0` on the enable stops it.

**OpenROAD's insert_buffer crashed.** It stopped with signal 11 in this build, so the run that shows the hold rows can fail inserts its buffers through the database API.

