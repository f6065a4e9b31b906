# Design notes

Failures met while building tracyc, each with its cause and the fix that was kept.

## Converter and controller

- **The operating point of the whole converter failed with NaN on every node.** A text substitution in `tracyc.spice` had renamed the control line `cs1_to_in` on one side only, so a level shifter input floated. The name was restored, and every control line was checked to run from the controller to its switch.
- **The operating point still failed with all nets connected, and `rshunt` with `.nodeset` hints mended it for only some inputs and corners.** At time zero the controller has not yet driven its reset state, because XSPICE gives the co-simulation's outputs no value at the operating point, so every switch is open and node A, the ladder nodes and the CMFB nodes touch only capacitors. A convergence aid that worked at one input failed at the next after a trim change. The convert bench now skips the operating point (`uic`) and starts from zero charge on every node, with the supplies up and RST_N low. The bias starts and the OTA settles within the first 3 us, long before the end of the 22-cycle sample, and the run costs about 0.9 CPU minutes more.
- **ngspice printed "time reversal in Icarus Shim VPI" and the run was void.** After a rejected time step ngspice asked the co-simulation for a time 0.1 ns earlier than it had already reached, more than one tick of the 1 ps precision. The co-simulation wrapper now has a precision of 10 ns. The controller has no delays, so nothing else changes.
- **A conversion took 8.3 CPU minutes against 6.** XSPICE lowers trtol to 1 when bridges are present, which doubled the time points. The convert bench sets `xtrtol=7`, the value used without bridges, and the code and the strobe voltages did not move by more than 0.1 mV. A conversion then took 5.0 CPU minutes with the trapezoidal method, but one run in twelve stopped with "timestep too small" when the comparator's latch flipped, so the bench keeps the gear method, and a conversion takes 5.9 CPU minutes at tt.
- **A conversion on the model took 8 ms in Icarus, so a linearity ramp of 8,243 conversions took over a minute.** The controller computed its switch states in automatic functions that Icarus evaluates call by call, about 30 us for each clock edge. The schedule is now plain combinational logic in `tracyc_schedule`, and a conversion takes about 2 ms. An Icarus bench compared every output of the old and the new controller 1 ns after each of 892,602 clock edges, over 4,463 conversions with random comparator decisions and 300 random resets, and found no difference.
- **The rewritten controller left its switch lines unknown for the first half cycle of a simulation.** Its reset values came from a schedule instance, which Icarus had not yet evaluated when the reset branch ran at time zero. The reset state is now a constant.
- **At fast_hot every conversion stopped with "timestep too small" 8.8 ns after the clock edge that follows the first strobe.** The output bridges of the co-simulation drove the kit buffers with 0.2 ns edges, and the gear integration failed there with a 10 ns and with a 50 ns step limit, with `maxord=2`, `rshunt`, a looser `abstol` and a larger `gmin`. With 1 ns bridge edges the conversion completes; the kit buffer sharpens the edge again before the level shifter.
- **With one S2 unit left out of the core, the trim procedure stopped the linearity run instead of failing its row.** Its ramp covered only +/-20 mV around mid scale, and the faulty part moved code 255 out of it, so no edge was found. The procedure now finds each edge on a ramp of one LSB steps across +/-400 mV and reads it on a fine ramp of LSB/32 steps across that interval, which takes fewer conversions than the old ramp and picks the same codes.
- **With one S2 unit left out of the core, the linearity run stopped instead of failing the dnl row.** The faulty ladder never reached codes 0 to 6 on the ramp, which runs 10 mV past full scale at each end, and the edge search took that for a broken run. Codes that the ramp never reaches are now missing codes, their edges at the ramp's end, so such a part reads a DNL of -1 LSB there or worse, and the planted S2 fault misses the dnl row at 57 LSB (tt, two samples).
- **A crossings test began to fail once the model was built.** It expected the model_agreement row to be pending and read the project's own pending list, which no longer held it. The test now gives the crossings script a pending list of its own.
- **The CI job took 36 to 47 minutes of wall time against the project's budget of 30.** About 250 CPU minutes went mostly to the 18 conversions on transistors, where ngspice spends four fifths of the time evaluating the PSP devices of some 480 transistors, and to the 63 linearity runs, a third of which was the model's ramp in Icarus. The project's own rows on whole conversions also started only after the specification's, so a two-conversion run of 11 minutes ended the job alone. The fixes kept: KLU in the converter, settling and ladder runs (a sixth less time; over the 18 conversions no code moved and no strobe voltage by more than 0.1 mV); the model's OTA offset from the open-loop bench, whose settling transient runs in unity feedback as the offset bench does (the two agree within 0.1 uV); one schedule decoder in the controller in place of three, the cycle under way keeping in four registers the step decoded for it a cycle earlier, which halves a model run in Icarus and takes the routed controller from 475 to 493 cells (an Icarus bench found the outputs of the old and the new controller equal after each of 2,000,000 clock edges with random decisions and 118 random resets); and the ladder bench in place of a linearity run for the planted S2 fault. Two changes were dropped. reltol 2e-4 took a sixth fewer iterations; with 2 fF on the comparator's latch nodes one conversion in 18 stopped with "timestep too small" where the latch flips, and with 5 fF all 18 converted but the conversion at the slow_cold_bcs crossing stopped in the same way. The trapezoidal method took a quarter fewer iterations again and stopped in the same way with either load. A file of the own conversion rows included ahead of the limits did not move their runs forward, because signoff still started the specification's rows first. With reltol 2e-4 and 5 fF the CI job took 29.3 minutes (204 CPU minutes); with the kept fixes alone it took 33.4 minutes (226 CPU minutes), still over the budget. The last fix is the converter's truncation tolerance. XSPICE tightens trtol to 1 where bridges are present, and the bench had set it back to the default of 7; at 50 a conversion takes half the time points, and over the 18 conversions of CI no code moved and no strobe voltage by more than 0.13 mV input-referred. At 100 the slow_cold conversion of -403.125 mV stopped with "timestep too small" 8.7 ns into its start-up, so the bench keeps 50, at which the 18 conversions of CI and the seven of `make crossings` all finish. A conversion then takes 2.5 to 3.0 CPU minutes, and two CI jobs on clean clones took 24.3 and 27.4 minutes of wall time; the two-conversion run, which started 16.8 minutes after the first conversion and took 5.8 minutes, still ends it.
- **The model missed the drawn converter by up to 0.49 LSB along a conversion, though both gave the same code.** The trace figure compares the transistors' differential output with the noise-free model's at the convert bench's eleven reads. At tt and 3.125 mV it read 0.49 LSB, worst in phase 3, with the first residue 2.6 mV below the model's. Four causes were found and met in turn; each figure below is from `signoff sim signoff/tracyc.toml convert --corner tt` at that input or at -403.125 mV.
  1. Cs1 left node A at the falling edge that ended the last strobe, with the comparator's kick still on node A. The schedule now keeps Cs on node A for the cycle after the last strobe of phases 1 and 2. A first cut moved the ladder to the decided code at the start of that cycle, with Cs still on node A; the output had 0.5 us to settle a 400 mV step before Cs1 left, and the first residue fell 11.4 mV (trace 1.88 LSB). The ladder now holds the last trial code through that cycle and moves to the decided code only after Cs has left node A, half a cycle before the residue sample's plates move, where node A's feedback factor is about 0.45 and the step settles within the sample. The logic bench checks both: Cs leaves node A no sooner than a cycle after a strobe ends, and Cs1 leaves it no sooner than three cycles after a ladder plate last moved. Trace: 0.34 and 0.26 LSB.
  2. Node A took 4.2 fF from the Cs left plates, which the residue sample moves (see Core layout). With the shielded core the held residue moves by 0.1 to 0.4 mV during the sample, against 1 to 3 mV before (transfer bench, three residues).
  3. The model took the ladder bench's levels with Cs7's right plates on node A for all three phases. Phase 1 has them on VCM, and the couplings into Cs7's top plates change sides; the phase-1 levels of codes 5 and 6 differ by 1.9 and 0.4 mV at trim 3. The ladder bench now weighs the levels, Cf and Cs1's step in both arrangements, and the model takes each set in its own phases. With them the phase-1 reads agree within 0.08 LSB.
  4. The ladder bench gives no term of the residue sample and transfer. A transfer bench now runs the converter's switch sequence with the OTA in the loop along both residue paths, for three residues each, and the model takes each path's sample and transfer gain and offset from it. It runs on the same corner and mismatch sample as the run it serves: a run of the bench without mismatch, once per corner, with each sample's ladder ratios in place of its own, missed the sample's own bench by 0.035 to 0.052 LSB at the input over three samples at tt (`make split`), and cost the same, because runs share no results.

  5. The bit-0 step that takes the ladder to the decided code after Cs has left node A was about 2 mV smaller than the same step with Cs on node A, so the first residue sat 1.9 to 2.2 mV below the model's whenever the last decision was 0, and the previous phase's code moved the next phase's input by 4 to 8 mV (transfer bench with the residue held and D1 at 2, 4 and 5). Both came from couplings of n0, n1 and the ladder plates into Cs's top plates, which float between the residue sample and the transfer (see Core layout). With them shielded the trace read 0.078 LSB at tt at worst over the four inputs, 0.116 LSB at slow_cold and 0.105 LSB at fast_hot.
  6. At slow_cold the phase-2 bit-1 read lagged the model's by 5.8 mV: a 0.8 V step at the output settles more slowly there than the model's single time constant from the OTA's unity-gain frequency, and 5 cycles left it 0.7 % short. The transfers of phases 2 and 3 leave the ladder at code 4, which is bit 2's trial code, so bit 2 is now strobed in the first cycle after each transfer, 8 cycles after it begins as the residue_settling row measures, and its cycles go to bits 1 and 0: 7 each in phase 2, 6 and 5 in phase 3. slow_cold then reads at most 0.060 LSB.

  What remains is at fast_hot: 0.104 LSB at 3.125 mV, where the phase-1 read at code 6 sits 0.65 mV from the ladder bench's level, and 0.105 LSB at 796.875 mV, where the bit-0 step to the decided code after Cs has left node A in phase 2 is 2.8 mV larger than the ladder bench's; the same step is 3.0 mV larger at tt. The ladder walked with both Cs top plates on VCM, as they are after a search, puts that step 0.5 mV above the arrangement with them on node A, and the transfer bench with the converter's own edges, the ladder at code 1 through the phase-2 search and at code 0 from the residue sample's first edge, holds a residue 0.52 mV above the run held at code 0 throughout (tt, 0.36 V into phase 1). The remaining 2.3 to 2.5 mV therefore come from what the converter has and the bench has not: the comparator on the outputs, its strobe a cycle and a half before Cs leaves node A, and the level shifters' edges. It is not traced yet, and the trace row stands in the pending list at 0.105 LSB.
- **At fast_hot three of four conversions stopped with "timestep too small" 3.5 us into the run, at the first falling clock edge after the first cycle.** The trim code there became 0 once the core was shielded. With a truncation tolerance of 35, 20 or 10 they run through, but a run at 20 stopped 10.5 ns into the start-up and another at 35 at 3.5 us. The convert command bench now makes a stopped conversion again at 35, 20 and 10 in turn and says so in its log; over the twelve conversions of the four inputs at the three corners every conversion finished within two retries.
- **Conversions at trim code 1 stopped with "timestep too small" 8.7 ns into the start-up.** Trim code 1 became the code that the procedure picks at tt once the width of code 255 took its upper edge from the phase-1 arrangement. The first time step follows the print step, and with 1 ns in place of 10 ns the conversions run through; their reads agree within 5 uV with a run whose trim lines ramp up over 20 ns, and the run takes no longer.

## Capacitor core

- **On the schematic the trim steps were 0.17 to 0.39 LSB against the plan's 0.25 LSB, and the eight codes spanned 1.7 LSB against the plan's 1.8 LSB.** The smallest MIM the rules allow is 1.14 um wide and 1.3 um2 in area, and each trim bit also keeps the junction of its switch on n0 in both states, so the bits weighed 1 : 2.9 : 6.4 instead of 1 : 2 : 4. The drawn core changed the trim again (see Core layout).
- **The ladder bench and the converter disagreed on the width of code 255 by about 0.5 LSB.** The bench held node A with a source and integrated the source's current across 5 ns plate edges with a 2 ns time step. The integral lost 0.4 % of the MSB's charge but only 0.07 % of bit 0's, so the width error of code 255 at the mid trim code read -0.35 LSB. With the time step capped at 0.2 ns and 0.05 ns the same bench read -0.06 LSB and +0.18 LSB. The bench's other two differences from the converter do not count. Bit 2 sits on node A, so n0 and n1 hold the same charge at codes 0 and 4, and bit 2 and Cf are made of the same units, so a quarter of the MSB is the ideal step. The bench now reads every charge from the voltage on a 10 pF charge meter on node A, resets the ladder at mid scale and also weighs Cf, the Cs1 step and Cs1 + Cs7, and it gives +0.18 LSB (schematic with the estimated loads, tt). A phase-1 walk through all eight codes with the OTA in the loop gave the same levels within 0.01 LSB, and the converter's own strobe voltages at the four DC inputs put its phase-1 levels within 0.02 LSB of the bench's, input-referred. The converter's four runs give a phase-2 residue gain of 7.989 and a phase-3 gain of 8.004 against the capacitor ratio of 8.000, and the phase-2 shortfall narrows code 255 by 0.08 LSB, to +0.09 LSB in the converter. The termination was not changed. The cause of the phase-2 shortfall is not traced yet; the settling run puts the transfer within 0.015 mV of its final value, so it is static.
- **After trim the dnl row missed: 0.688 LSB at slow_cold sample 1, two of 60 samples above 0.6 LSB (linearity, model on the extracted core).** At tt the trim set code 255 with bit 0 on its ideal step, but bit 1 weighed 2.2 mV (0.34 LSB) less than half of bit 2, so the steps from code 1 to 2 and from 5 to 6 of phase 1, which make codes 127 and 383, ran 0.34 LSB narrow. Three attempts followed.
  1. The first drawn core, S2 at 12.45 um and bit 2 at 12.5 um, with the specified trim: 0.374 LSB at tt without mismatch and 0.688 LSB worst over the 60 samples.
  2. S2 at 12.48 um to bring bit 1 up to half of bit 2, and bit 2 at 12.52 um so that the trim stays near the middle of its range: 0.252, 0.314 and 0.189 LSB at tt, slow_cold and fast_hot without mismatch, and 0.747 LSB worst over the 60 samples (tt sample 16), with 59 samples met. This core is kept.
  3. The sizes around it on the ladder bench at tt: bit 2 at 12.51 um with S2 at 12.47 um, and with one S2 unit at 12.47 um and the other at 12.48 um. A 10 nm change of one S2 unit moved the step from code 1 to 2 by 0.46 LSB, because the units' fringe to their wires changes with the plate edge, so no size holds that step within the 0.1 LSB that the trim's residue leaves room for. Sizes off the 10 nm grid break the array's wiring, as one at 12.475 um did.

  The cause lies in the trim. A termination trim changes the load on n0, and in a C-2C ladder the ratio of bit 1 to bit 0 is one plus that load over S1. One trim code moves code 255 by 0.35 LSB, bit 0 by 0.45 LSB and the step from code 1 to 2 by 0.54 LSB. The code that sets code 255 within half a step can therefore leave 0.28 LSB on codes 127 and 383. In a mismatch sample the comparator's and the OTA's offsets also enter the width of code 255, so the procedure picks the neighbouring code for some samples, which adds a whole 0.54 LSB step; tt sample 16 took code 4 where its ladder alone wanted code 3. A trim with steps of about 0.15 LSB, or a second trim on S1, would meet the row, but the specification sets a 3-bit trim of the termination alone, and eight steps of 0.15 LSB span 1.05 LSB against the 1.7 to 1.9 LSB over which the eight codes move the width of codes 255 and 256 at each corner, which the corners' spread and three sigma of mismatch need.

  The 60 samples of the CI job's linearity runs show the limit. At the seven codes below the phase-1 thresholds (63 to 447) the DNL spreads with a sigma of 0.19 to 0.27 LSB about means within 0.07 LSB of zero. The trim leaves the width of code 255 anywhere within half of its 0.35 LSB step, which alone puts an even spread of 0.54 LSB, a sigma of 0.16 LSB, on codes 127 and 383, whose sigmas are the largest at 0.24 and 0.27 LSB. The decision offset, 0.77 mV sigma of the OTA and the comparator together, adds 0.12 LSB sigma at all seven codes, and the ladder's own mismatch the rest. The worst of seven such codes over 60 samples lands near 2.7 sigma, 0.65 to 0.75 LSB, against the row's 0.6 LSB, and tt sample 16 is that case. That reading was wrong: the trim on the drawn core did not act as a load on n0, and the next entry repairs it, which meets the row.

- **On the drawn core the trim did not act as a load on n0, and at slow_cold bit 0 weighed 0.19 LSB more with bit 1 high.** Trim bit 1 moved the step from code 1 to 2 against its ideal share, because trim plate 1's Metal4 column ran 0.82 um beside plate 1's column for 17.6 um and took 1.10 fF from it; with the bit clear that plate is n0, so bit 1 drove n0 directly. Trim plate 0 took 0.21 fF from node A's drop the same way. At ss, -40 C and 3.0 V the nmos that shorts a clear plate to n0 opened as n0 rose towards 2.3 V at the upper codes (its gate at VDD, its source lifted by the body effect), and the plate then took its stray off n0 only with bit 1 high: the bit-0 steps were +0.005 and +0.195 LSB at trim 4 with bit 1 low and high, against -0.055 and -0.048 LSB at 27 C (ladder bench, extracted core). Both switches of each trim plate are now 0.3u/0.3u transmission gates, and a Metal4 vss column stands between each trim plate's column and plate 1's and node A's. Every trim bit now moves the step from code 1 to 2 by +0.42 to +0.43 and the bit-0 steps by -0.69 to -0.73 times its move of code 255, in every pair of codes that differ in it, and at slow_cold the two bit-0 steps differ by 0.012 LSB at the code picked there (`signoff run signoff/core.toml`). The gates' junctions add about 1.9 fF to a clear plate's stray, so the trim capacitors grew to about 2 um.
  1. The gates, the vss columns and capacitors sized for 0.225 LSB steps: the plates took 0.39 to 0.62 fF from one another, so a bit weighed less once another was set, and the steps ran from 0.13 to 0.28 LSB; the eight codes spanned 1.4 LSB against the 1.9 LSB that the corners need at 27 C (0.6 to 0.7 LSB either side of tt) with three sigma of mismatch. With larger capacitors (2.01, 2.11 and 2.13 um) the steps ran from 0.21 to 0.35 LSB, and the dnl row was met at 0.513 LSB (`signoff sim signoff/tracyc.toml linearity`, model on the extracted core).
  2. Each trim plate leaving the array above its own switches, to shorten the bus tracks: the couplings moved between the plates but did not shrink, and the steps ran from 0.08 to 0.57 LSB. Reverted.
  3. n0 guard tracks in place of vss between the trim tracks, so that the plates' bus coupling would join their weight instead of loading n0: 5.5 fF of stray moved from vss onto n0, but n0 took 2.3 fF more to vss and the corners stayed 0.6 to 0.7 LSB either side of tt. Reverted. Moving the channel shields beside S1 away from its plates removed 2.5 fF of n0's 21.7 fF to vss and was not kept either: the extraction's capacitances scaled by 1.1 move code 255 by 0.56 LSB, 0.26 LSB of it through n0's capacitance to vss, so the corner spread has no single large source.
  4. Magic extractions of variants located the couplings between the plates in the switch row's columns, where a plate's column ran 3.2 to 4.4 um from the next bit's, in the columns that crossed other bits' bus tracks, and between the capacitor rows. The trim tracks now lie in the order of bits 2, 1 and 0, so that only trim 0's exit crosses another bit's track; trim 2's off switch comes before its on switch, so that its n0 column stands between trim 1's and trim 2's columns; and n0 runs on Metal5 between the rows and between trim 1 and trim 0. The plates now take 0.05 to 0.22 fF from one another, and with capacitors of 2.01, 1.89 and 2.25 um the steps are 0.24 to 0.32 LSB at tt. This is kept.

  The kept trim spans 1.98 LSB at tt and leaves three sigma of the mismatch of code 255 beyond the nominal codes of slow_cold and fast_hot. At the code each corner picks at 27 C and 3.3 V, the worst phase-1 step errs by 0.044, 0.127 and 0.116 LSB at tt, slow_cold and fast_hot at the corner's own temperature and supply (trimmed_step_error), nearly all of it the trim's own residue on the step from code 3 to 4. Taken to an exact trim, the steps lie within 0.04 LSB, and the step from code 1 to 2 sits 0.03 to 0.04 LSB low at all three corners. No fixed capacitor was added for it: 0.26 fF across S2 would centre it, less than the smallest MIM, and 5 nm on bit 1's edge would overshoot by three times. The dnl row is met at 0.423 LSB worst over its 60 samples (tt sample 16), 0.360 and 0.420 LSB at slow_cold and fast_hot (CI job, model on the extracted core).

## Core layout

- **LVS refused the core's schematic.** Its estimated `cparasitic` loads are ideal elements, which the schematic of a drawn cell may not hold. They were removed, and every bench that holds the core now simulates its extraction.
- **The first working layout coupled driven plates into top plates by tens of femtofarads.** Adjacent parallel tracks gave 34 fF between Cs1's two plates (7 % on Cs1), 18 fF from bit 2's plate to Cs1's top plate, 19 fF from n0 to Cf's far plate and 23 fF between the outputs. Top-plate nets and driven nets now run in separate channels, the array bus is grouped with vss between its groups, and data tracks are spaced and cut to their own span.
- **DRC and LVS slips while drawing.** The N-well tie strip ran to the ends of its well (NW.e1) and now stops 0.7 um inside it. A Metal3 pass-through of `ladder_reset` shorted to the Metal3 shields and now runs on Metal4. A corner via landed on a neighbouring track and merged Cs1's top plate with Cs7's bottom plate, so the tracks between rows 1 and 2 were re-planned. A 0.3 um gate jog between 0.4 um pads left an M2.b notch, and a jumper tab overhung its plate by 0.02 um (TM1.a). With the trim repair, the via that ties trim plate 1's vss column sat 0.20 um from plate 1's column (M4.b) and moved 0.3 um aside; the TopMetal1 strip that joins a trim row's top plates, lower than its 2 um capacitors, left a notch beside them (MIM.e) and now stands 0.2 um past their edges; in the n0-guard attempt the vss columns' ties landed on the guards and merged vss with n0 in the extraction; and moving trim 1's off switch before its on switch pushed the switch row into the other half (Gat.b, Cnt.j and LVS shorts), so only trim 2's pair was swapped.
- **n1 carries 15.4 fF in the extraction against the plan's 0.5 fF.** Most of it is the units' own fringe to node A, n0 and bit 1's plate, which acts in parallel with S2, S1 and bit 1. The other 4.8 fF goes to the substrate, because the extraction takes each top plate's TopMetal1 to the substrate as if no bottom plate lay under it. The fringe to node A adds to S2, so S2's units are drawn at 12.45 um rather than 12.5 um to keep bit 1 at half the MSB. The part to the substrate does not scale with the MIM corners, and it moves the width of code 255 between slow_cold and fast_hot by about 1.1 LSB, which the trim covers.
- **With the drawn core the width of code 255 was 2.3 LSB too wide at the mid trim code, and the trim steps were 0.02 to 0.43 LSB and not monotonic.** n0 carries 37 fF of wiring, half of it to the substrate, and every trim plate joins n0 with its own 3 to 7 fF of wiring and switch junctions when its bit is off. A bit's weight is then its capacitor less that overhead, and resizing the capacitors also moved the trim wires, so their coupling changed with each try. The trim capacitors now sit on fixed sites, so that a new size leaves every wire where it was, and the weights were measured at two sizes to find each plate's overhead. The termination is 11.2 um, and the trim capacitors are 1.41 um, two of 1.4 um and four of 1.29 um. The eight codes span -0.89 to +0.91 LSB at tt in steps of 0.11 to 0.35 LSB, and the best code is within 0.13 LSB at every corner (core configuration, extracted). Plate-to-plate coupling still makes two bits together weigh about 0.15 LSB less than their sum, so the steps are not uniform.
- **Shields between the trim plates on the array bus made the trim worse.** They cut the plate-to-plate coupling but added 2 to 3 fF to ground on each plate, which subtracts from the weight of an off bit, and bit 1 dropped to a quarter of bit 0's weight. They were kept, and the capacitors were sized with them.
- **Node A of each half took 4.2 fF from nets that move while it holds a charge, against the plan's 0.35 fF.** The residue sample moves the Cs left plates to the opposite output with Cs's right plates off node A, so that charge moved the held residue by several millivolts (see Converter and controller). The extraction gave 3.23 fF from Cs7's left plates and 0.68 fF from Cs1's, the rest from the outputs and the node-A switches' gate lines; n0 took 1.32 fF from Cs1's left plates and Cf's far plate. The causes were node A's TopMetal1 trunk, which ran 1.5 to 2.5 um from the Metal5 edges of Cs7 and Cs1; the S2 bottom plates, which faced Cs7 and Cs1 across 5 um channels; n0's route beside Cs1, Cf and Cs7; and node A's and n0's Metal4 columns, which crossed the Cs-left and Cf-far tracks of the array bus. Node A now leaves the array on Metal3 and Metal4 down one channel beside the centre column, with a Metal4 vss line beside it and Metal5 vss strips above; each Cf joins its S2 unit across a row channel, bit 2 joins over the centre column, and Metal5 vss strips stand between the S2 bottom plates and the Cs plates. The bus's Cs-left and Cf-far tracks run on Metal2 under a Metal3 vss plate. With these, node A takes 0.343 fF from the moving nets, most of it from its own three switches (0.073 fF from the output and about 0.19 fF from their gate lines), n1 0.103 fF and n0 0.055 fF, in each half (`signoff extract signoff/core.toml core`, then `tools/net_loads.py`). Node A's coupling to its own Cf far plate, 2.80 fF, belongs to Cf and is weighed with it. No size changed, and the best trim code stays within 0.074 LSB at every corner (core configuration).
  - The extraction shields a fringe only with a shape nearer the edge on the coupled net's own layer, or on a layer between the two: a vss Metal5 strip under a TopMetal1 line left 0.76 of 1.05 fF from a Metal5 plate 2 um away. A TopMetal2 trunk over a TopMetal1 vss strip still took 1.6 aF/um from each plate edge it passed, about 0.5 fF along the old route, and was not kept. A coaxial Metal3 trunk on the old route would have added about 25 fF to vss on node A and was not built.
  - Separate openings in the Metal3 vss plate round vias closer than 2 um left Metal3 slivers (M3.a), so such vias share one opening. Vss strips 0.6 um from the plates failed M5.f beside bit 2's 12.52 um plate and keep 0.7 um. Swapping the unity switch's columns raised the output's coupling to node A to 0.21 fF and was reverted.
- **The ladder's nodes coupled into Cs's top plates by 1.9 fF in each half, and the previous phase's code moved the next phase's input by up to 8 mV.** Cs's top plates float between a residue sample and the next transfer, while the ladder returns to mid scale and n0 and n1 are reset, so each coupling turned the previous code into charge that the transfer delivered (see Converter and controller). n1 gave 1.31 fF into Cs1's top plate and 0.64 fF into Cs7's, n0 0.69 fF into Cs7's, and bit 2's plate 0.32 fF. The top plates faced S1, S2 and bit 0 across the 6.1 um channels at about 0.31 fF a facing side; the bus exits of n0, the trim plates and plates 0 and 1 crossed Cs's top-plate tracks; Cs's top-plate columns ran 3.2 um beside the trim and n0 columns in the switch row; and bit 2's exit ran beside Cs7's column. A 1.64 um TopMetal1 vss strip now stands at minimum spacing from the Cs plate in each such channel, tied through TopVia1 to the Metal5 vss strips below; Cs's top-plate tracks run on Metal2 under a Metal3 vss plate; vss Metal4 columns flank Cs's switches, now in the order unity, cs1_to_a, cs7_to_a, cs1_to_vcm, cs7_to_vcm; and bit 2's plate leaves under the dummies' vss plates with a Metal5 vss cover. The ladder's nodes now couple into Cs1's top plate by 0.099 fF and into Cs7's by 0.058 fF. bit 2's exit had also run 0.65 um beside Cs1's left-plate column, 16.4 fF, which moved both floating Cs1 plates with its swing and reached node A through Cs's 3 to 5 fF to it; with the couplings into the top plates alone removed, D1 = 2 still moved the phase-2 input by 3.7 mV. Against D1 = 4, with the held residue's own share taken out, the phase-2 input now moves by 0.19 mV with D1 = 2 and with D1 = 5, against 7.97 and 4.30 mV before (transfer bench with forced codes, tt). The shields add 3.4 fF to vss on n1 and 1.7 fF on n0, so S2 is 12.52 um, bit 2 12.51 um and the termination 11.05 um; the two arrangements' levels now differ by a smooth +1.0 to -0.7 mV across the codes, and the best trim code stays within 0.090 LSB at every corner (core configuration).
  - With unity's switch beside trim2_b, node A's column stood between the trim plate and Cs1's columns, and trim_plate2 took 1.36 fF from node A; a vss column replaced it. A vss column in the old switch order brought node A's columns within 8 um of Cs7's left-plate column, and node A rose to 0.358 fF, so the switches were reordered. With cs1_to_a and cs7_to_a before unity, an M1.b space of 0.15 um opened between unity's column and a vcm column that the row's spacing rule did not count, so unity comes first.

## Rule measurements

- **The kit's deck does not flag a gap between two lines that are both wide.** It checks each metal against its own wide part, and the coincident edges shield each other, so two wide Metal1 lines 0.21 um apart passed. The kit's wording asks for the space whenever at least one line is wide, so `layout/rules.py` checks the metal's space on its own and keeps each gap that a wide line faces over the run. The case `m1_e_two_wide_facing` guards it.
- **The kit's deck reaches up to about 21.6 um on a diagonal for LU.b.** It sizes the ties by a stepped octagon, and an N+ area passes if any part of it comes within that. The kit's wording asks that every portion of the N+ area lie within 20 um, so the script builds the reach from each tie's edges and a 512-sided disc at each vertex, which reaches at most 2 nm too far. The cases with a tie at 21 um and on a 15 um diagonal guard it.
- **The first LU.b cases sat on the limit.** A 1 um N+ square with its near edge 19 um from the tie has its far edge at 20 um. The cases now set the distance of the far edge (19, 20 and 21 um, and 19.80 and 21.21 um on a diagonal).
- **The reach of a tie with many corners took 48 s as a Minkowski sum.** Edge strips and vertex discs give the same area in 4 s.

## OTA

- **Unity feedback had a second stable state with inputs and outputs at VDD.** The input pair cut off, the first stage fell to ground and the drivers turned off, and both `.op` and the transient locked into it. Two PMOS devices from the tail into the first-stage nodes, gated by the bias line, stay off in normal operation and carry the tail current once the tail rises to VDD.
- **One switched-capacitor CMFB loop could not act on the first stage.** Through the inverting second stage the output common mode had the wrong sign there. The OTA has two loops: the output common mode sets the second-stage PMOS sources and the first-stage common mode sets the tail, with a shared second-stage sink that decouples them.
- **The AC benches found no operating point for the CMFB.** Its control nodes touch only capacitors and switches. Fixed anchors pushed the operating point to a rail through the open-loop common-mode gain, and the default junction gmin of 1 pS swamped 1 TOhm anchors. The benches settle the CMFB in a transient, hold each control node through 100 GOhm at its settled value less the capacitor offset, correct that offset in up to four steps, and run with `gmin=1e-15`.
- **The OTA's offset sigma is 0.421 mV against the plan's 0.35 mV and the 0.30 mV of decision_offset_ota (ota_offset, 30 samples, tt, schematic).** The input pair was sized on the kit's threshold term alone, which gives 0.35 mV for 330 um2. The kit also draws the current factor and a 3 nm spread of length and width that does not shrink with area, and the first-stage loads add about 0.18 mV. Three changes were tried on copies of the OTA at tt. Loads and load diode of 5u/80u gave 0.410 mV at 70.6 degrees of margin, and wider loads did not help, because their gm/ID rose as their threshold spread fell. A 250u pair with the longer loads gave 0.345 mV at 64.1 degrees, and a 330u pair 0.309 mV at 58.7 degrees. The larger pair also doubles the gate capacitance on node A, already 0.54 pF a device against the plan's 0.4 pF, so the compensation has to follow. A fourth change makes the pair 165u/3.5u (578 um2), whose long channel also shrinks the share of the length spread, the loads and their diode 10u/80u at the same current density, and the Miller capacitors 23 um square (0.80 pF). Conversions with it first stalled with "timestep too small" where the level shifters flip: the conversion at sf_typical 8.8 ns after the clock edge at 3 us, and with 2 fF on the shifters' latch nodes alone the conversion cut by RST_N 9 ns after a clock edge, while the settling run at fast_cold stopped at a CMFB clock edge (see Bias and level shifters). With the wire loads tried there it was run again through every bench that holds the OTA, beside the present OTA with the same loads and a variant with the 22 um Miller capacitors kept (`signoff sim signoff/tracyc.toml BENCH`, each row's corners, and `--corner X` for the conversions; schematic, core extracted in settle and convert). The present OTA's gain and its margin at the range ends are the CI job's, since those benches hold no level shifter:

  | figure | bench | present OTA | resized | resized, 22 um Miller |
  |---|---|---|---|---|
  | offset sigma, 30 samples, tt | ota_offset | 0.421 mV | 0.2995 mV | not run |
  | phase margin, worst of the three corners | ota_loop | 73.2 deg, slow_cold | 69.7 deg, slow_cold | 66.3 deg, slow_cold |
  | phase margin at the range ends | ota_loop | 68.6 deg, fast_hot at -40 C, 3.6 V | 63.1 deg, fast_hot at -40 C, 3.6 V | 59.6 deg, fast_hot at -40 C, 3.6 V |
  | CMFB phase margin, worst | ota_loop | 93.7 deg | 95.4 deg | 95.4 deg |
  | DC gain, worst with the range ends | ota_open_loop | 105.1 dB | 109.7 dB, fast_hot at 105 C, 3.0 V | not run |
  | residue settling, slow_cold | settle | 0.076 mV | 0.381 mV | 0.171 mV |
  | trace, worst of four inputs at tt, slow_cold, fast_hot | convert | 0.078, 0.061, 0.104 LSB | 0.083, 0.113, 0.113 LSB | not run |
  | code error at the three corners | convert | 0 LSB | 0 LSB | not run |
  | power, tt | convert | 45.8 uW | 45.7 uW | not run |

  Every conversion of both OTAs finished without a retry. The resize meets every OTA row, but the trace row misses at slow_cold, where it was met. There the phase-1 read after bit 1's 0.8 V step lies 0.69 mV below the model's at -403.125 mV and the bit-0 read after the next 0.4 V step 0.27 mV above it, so the output still lacks about 0.06 % of each step after 4 us, a slow part of the settling that the model's single time constant does not have. In the same corner the unity-feedback crossing falls from 4.07 to 3.44 MHz and the first-stage common-mode loop's from 382 to 214 kHz (ota_loop); which of them leaves the slow part is not traced. The 22 um Miller capacitors halve the settling error but take the margin at the range ends below 60 deg. The resize is not kept, and decision_offset_ota and ota_offset_sigma stand in the pending list.

  A fifth change keeps the 2 um pair length and the compensation, and makes the pair 280u (560 um2) and the loads and their diode 5u/80u. It was run through the benches below on the schematic, with the core extracted in the conversions (`signoff sim signoff/tracyc.toml BENCH --corner X`); the rows it leaves unrun are named as such:

  | figure | bench | 280u pair |
  |---|---|---|
  | offset sigma, 30 samples, tt | ota_offset | 0.330 mV |
  | phase margin, slow_cold | ota_loop | 65.6 deg |
  | phase margin, fast_hot | ota_loop | 68.8 deg |
  | phase margin at the range ends | ota_loop | 60.3 deg, fast_hot at -40 C, 3.6 V |
  | CMFB phase margin, worst of slow_cold and fast_hot | ota_loop | 94.5 deg |
  | first-stage common-mode crossing, slow_cold | ota_loop | 452 kHz |
  | DC gain, fast_hot and its range ends | ota_open_loop | 105.9 dB, fast_hot at 105 C, 3.0 V |
  | trace at -1196.875, -403.125, 3.125, 796.875 mV, slow_cold | convert | 0.036, 0.075, 0.107, 0.089 LSB |
  | code error and power of those four, slow_cold | convert | 0 LSB, 25.2 to 25.3 uW |

  The four conversions finished without a retry. The trace row misses at 3.125 mV, where the phase-1 read after bit 1's 0.8 V step lies 0.67 mV short of the model's, so the change is not kept. Its conversions at tt and fast_hot, its gain at slow_cold, the settling bench and the ss configuration with bcs passives were not run. Two compensation changes on top of it were run through ota_loop alone: nulling resistors of 180 um took the margin at the range ends to 56.9 deg, because the lower zero raised the crossing from 5.2 to 6.0 MHz, and a second stage of 12.5 uA in place of 10 uA (drivers 18u, sink 25u, sources 19u) gave only 61.0 deg.

  The shortfall is static, not a slow part of the settling. A step bench of the OTA alone in the phase-1 arrangement at slow_cold (0.4 pF from each output to the opposite input, 1.0 pF from a stepped source, 1 pF of load, ideal capacitors, CMFB clocked) steps the differential output by 0.8 V. With either pair the output lies within 2.5 uV of its value at 38 us from 4 us after the step on, and a 0.16 V common-mode step of the source leaves the differential output within 2 uV, so neither common-mode loop leaves a slow part. The step itself falls short of the capacitor ratio by 0.50 mV with the present pair and 0.91 mV with the 280u pair, of which the finite gain, 24 and 29 uV between the inputs, explains about 0.1 mV. To hold the outputs 0.8 V apart, the first-stage nodes move 9.2 to 9.5 mV apart, and the pair's gate-drain capacitance carries a charge in proportion onto node A, which grows with the pair's gate area, as the 165u/3.5u pair's conversions also showed. The model's phase-1 levels come from the ladder bench's charge meter and its finite-gain term from the small-signal gain, so it holds neither. Tying the pair's bulk to VDD left the shortfall at 0.94 mV; second-stage sources of 33u/1u in place of 15u/0.45u raise the second stage's gain, cut the first-stage swing to 6.85 mV and the shortfall to 0.61 mV. A second stage with more gain is the next change to try with the larger pair.
- **The phase margin was 59.97 deg with ss transistors, bcs passives, -40 C and 3.0 V (make crossings).** The input pair works in weak inversion, so its gm rises in the cold, and the bcs passives make the Miller capacitors and nulling resistors 10 % smaller, which took the crossing to 4.05 MHz while the zero moved up. The nulling resistors went from 130 um to 150 um of rppd (67 to 77 kOhm) and the Miller capacitors from 20.5 um to 22 um square (0.64 to 0.73 pF). The worst margin over the three corners, the seven crossings and four more cold corners with bcs passives is now 68.0 deg. The settling at slow_cold grew from 0.023 mV to 0.077 mV against the 1 mV row, and the slowest unity-feedback crossing is 2.36 MHz at ss, 105 C and 3.0 V, as it was below the plan's 2.5 MHz before.
- **The loop bench left out the unity switch, and the switch took 10 deg from the margin at ss with bcs passives, -40 C and 3.0 V.** ota_loop tied each output straight to the opposite input with 2.1 pF lumped at the output. In the phase-1 sample and the residue reset each output reaches node A only through the core's unity switch, which measured 11.4 kOhm there at 0.3u/0.6u, and node A's 2 pF (Cs1, Cf, the ladder, the OTA's gate and wiring) behind it put a pole near 7 MHz into the loop. The bench now holds the extracted core in the switch state of cycle 10, the comparator in reset on the outputs, references through 20 Ohm and inputs through 10 kOhm at 1.6 V, and breaks the loop between each node A and the OTA input it drives. With the 0.3u/0.6u switch it read 62.86 deg at 3.19 MHz, and 73.01 deg with the switch bridged by 0 V sources outside the core (`signoff sim signoff/ota_corners.toml ota_loop --corner slow_cold_bcs`, schematic with the core extracted), so the row was met by 2.9 deg. With the converter's bias cell in place of the bench's 1 uA mirror the same bench read 61.9 deg at 2.88 MHz, but its forced operating points turned to NaN, so the mirror stays. A 1 mV differential step through the break overshot by 7.0 % at the outputs and by 4.9 % at node A, the outputs more because the switch and node A put a zero into their closed-loop response. Switches in parallel with the drawn one gave 66.40 deg for 0.5u/1u in all and 69.51 deg for 1u/2u. The unity switch is now 1u/2u (3.2 kOhm at the same corner), the size that the switch row already holds for Cs7's left plates: 69.63 deg at ss with bcs passives, and 75.85 deg at worst over the three corners (fast_hot) and 71.72 deg at the range ends (fast_hot, -40 C, 3.6 V). Over the four inputs at each corner every code stayed ideal and the trace row read 0.0825, 0.0708 and 0.105 LSB at tt, slow_cold and fast_hot against 0.079, 0.069 and 0.104 LSB before; the settling row read 0.075 mV at slow_cold. The wider source and drain raise the output's coupling into node A from 0.07 to 0.19 fF (see Core layout in the README).
- **The CMFB settling test of ota_open_loop and ota_loop failed at some crossings (ff, 105 C, 3.0 V with bcs or wcs passives; ss, 105 C, 3.0 V).** A 400 us run showed the CMFB settled within 20 us, after which the averages over one clock period wandered in a 2.6 mV band with no trend. A millivolt on the sense capacitors is about 40 aC, far below ngspice's default charge tolerance of 10 fC, so the integration let their charge drift. Both benches set `chgtol=1e-18`, and the band shrank to 30 uV. The bench was at fault, not the CMFB, and the rows ota_dc_gain_range_ends and ota_phase_margin_range_ends keep the ends of the temperature and supply ranges at the slow and fast corners.

## Comparator

- **The set-reset latch came up balanced at the operating point and drew 156 uA until the first strobe.** The balanced solution is an exact equilibrium that a noiseless transient never leaves. The cell carries a `.nodeset` of its latch, and the operating point now draws 1 pA at every corner and seed tried.
- **About one seed in six stopped with "timestep too small" at the latch flip.** The set-reset latch switched with no load on its internal nodes. 2 fF wire loads on those nodes and `trtol=1` in the bench cleared all 30 seeds and the three corners.
- **The first offset was 0.81 mV over 8 seeds.** The NMOS latch (4u/2u) and the drain reset switches, still partly on while the tail opens, added 0.24 mV and 0.13 mV. The latch became 4u/4u and the reset switches 1u/2u.
- **The output took 65 ns.** The inverters after the StrongARM had weak 0.5u/2u NMOS devices. They became 1u/0.45u and switch at 1.34 V, above the 0.9 V that both StrongARM outputs reach together, and the decision now takes 51 ns.
- **Input capacitance at fast_hot was 700.02 fF with a 38u pair.** The pair was narrowed to 37u.
- **The offset is 0.641 mV sigma against the plan's 0.5 mV (decision_offset_comparator, 30 samples, tt, schematic).** The architecture plan splits the decision offset's 0.6 mV sigma as 0.30 mV for the OTA and 0.50 mV for the comparator (Budgets, Blocks). The kit draws each device's threshold with 4.5 mV um (PMOS) or 7 mV um (NMOS) over the root of its area, its current factor with 0.4 % um or 0.5 % um, and a 3 nm spread of each length and width that no area shrinks. Nominal runs of the offset search with one device's threshold, current factor or length moved by three of its sigmas give the offset's sensitivity to each, and these, weighted by the draws that ngspice reports for each of the 30 seeds, give 0.641 mV against the 0.641 mV that the bench measures. Of it the pair's threshold carries 0.557 mV, the pair's length spread 0.186 mV and its current factor 0.056 mV, the NMOS latch 0.175 mV, the cross-coupled PMOS 0.071 mV and the drain reset switches 0.043 mV; the latch-output reset switches and the inverters stay under 0.03 mV. The pair's threshold alone is above 0.5 mV at 148 um2, so no change of the other devices reaches the row, and the plan's 0.7 pF of input capacitance holds the pair to about 155 um2, whose threshold term is 0.51 mV expected: the plan's two comparator budgets do not both hold with this topology in this kit.
- **Every internal node now has an estimated wire load.** tail, da and db take 4 fF, xa and xb 2.5 fF, and nq and nqb 0.5 fF, beside the 2 fF on sa, sb, q and qb; every transistor already had its junction areas. On the schematic (`signoff sim` of comparator at each corner) the offset is 0.641, 0.599 and 0.703 mV sigma at tt, slow_cold and fast_hot (0.649, 0.604 and 0.712 mV before), the input capacitance at most 666.9, 638.1 and 696.9 fF, and the decision at most 53.6, 65.6 and 52.6 ns (51.8, 62.6 and 51.2 ns before). With them the conversions of the four inputs (`signoff sim` of convert) keep an error of 0 LSB at tt, slow_cold and fast_hot, a power of at most 45.46 uW at tt, and a trace of at most 0.0785, 0.0602 and 0.1051 LSB, the last as in the pending list before; none of the twelve stopped or needed a retry.
- **Larger pairs were weighed with the same sensitivities, on the schematic.** Each candidate's figure below is the offset sigma that its sensitivities give on the 30 seeds at tt, and its decision is the bench's nominal run at slow_cold.

| pair | other change | offset sigma (mV) | decision at slow_cold (ns) | input capacitance at slow_cold (fF) |
|---|---|---|---|---|
| 58u/4u | none | 0.514 | 67.9 | 1005 |
| 58u/4u | NMOS latch 6u/6u | 0.503 | 92.5 | 1050 |
| 58u/4u | tail 1u/12u, NMOS latch 6u/6u | 0.474 | 205.7 | 1248 |
| 77u/3u | tail 1u/8u, NMOS latch 6u/6u | 0.481 | 143.1 | 1047 |
| 116u/2u | none | 0.510 | not run | not run |
| 116u/2u | tail 1u/8u | 0.490 | 107.3 | 1006 |
| 64u/4u | none | 0.490 | 68.9 | 1106 |
| 52u/5u | none | 0.498 | 74.0 | 1142 |
| 90u/3u | none | 0.472 | 66.2 | 1169 |

A weaker tail lowers the pair's overdrive and with it the share of the length spread, and a larger NMOS latch lowers its own share, but both slow the decision beyond the plan's 100 ns. The 90u/3u pair (270 um2), with 5 fF on tail, da and db, gave 0.471 mV sigma, 1225.6 fF and 53.9 ns at tt on the bench. The conversions at tt kept an error of 0 LSB on all four inputs and 45.75 uW, with no retry, but the trace rose to 0.143 LSB at 796.875 mV and 0.117 LSB at 3.125 mV against the row's 0.1 LSB (0.0785 LSB with the 37u pair): at 796.875 mV the second residue reads 7.2 mV above the model's, and at 3.125 mV the first residue already 0.6 mV. Its conversions at slow_cold and fast_hot were not run. The model takes the comparator's offset but not its input capacitance or its kick, which grow with the pair; whether that is the cause is not traced. The change was set aside, and the row stands in the pending list.

## Bias and level shifters

- **The first bias gave 0.92 uA at tt.** iota sits 1.7 V above the mirror's diode, and channel-length modulation made the ratio 5.3 instead of 5. The resistor was trimmed in simulation at the real iota voltage.
- **The divider of vcm came out at 494 kOhm.** The hand estimate of the rppd contact heads was off, and the segment length was set from simulation to 122.8 um for 500 kOhm.
- **The bias started at tt and fast_hot even with its start-up branch removed.** Leakage alone starts it there, so only slow_cold shows the start-up branch at work, and the bench at slow_cold fails without it.
- **A bias that never started gave bias_startup no figure at all.** The bench stopped with an error, which a planted fault counts as a crash rather than a miss. It now prints the whole run after the supply ramp as a lower bound (59 us for the fast ramp and 160 us for the slow one at slow_cold), which fails the row.
- **The level shifters and their control lines carried no wire load, and conversions stopped with "timestep too small" where the shifters flip.** The shifters' latch nodes and the lines from the buffers through the shifters to their switches carried only junctions and gates. Each now carries its estimated wire load: 2 fF on each latch node of a shifter, 1 fF on each buffer output, 4 fF on each shifter output to the core, 6 fF on each strobe line, and 10 fF on each CMFB clock line and on the decision line. The shifter's delay at tt is 2.71 ns and its charge over two edges 0.636 pC (level_up, schematic), against 2.43 ns and 0.601 pC without the loads. When the loads were first tried, before the comparator's nodes had theirs, the supply-sag conversion of 3.125 mV at tt stopped at 36.028 us, 28 ns after the rising clock edge of bit 1's phase-1 strobe cycle, and converted only at a truncation tolerance of 35. On the present circuit every conversion with the loads finished at the deck's own tolerance of 50, without a retry (`signoff sim signoff/tracyc.toml BENCH --corner X`, each row's `at` values; schematic, core extracted):

  | bench | corner | inputs | code error | trace | power |
  |---|---|---|---|---|---|
  | convert_sag | tt | the four of its row | 0 LSB | not read | 44.05 to 44.12 uW |
  | convert_pair | tt | 796.875 mV after -1600 mV | 0 LSB | not read | 45.45 uW |
  | convert_cut | tt | 796.875 mV after a reset at 60.2 us | 0 LSB | not read | 45.45 uW |
  | convert | tt | the four of the trace row | 0 LSB | 0.041 to 0.079 LSB | 45.71 to 45.77 uW |
  | convert | slow_cold | the four of the trace row | 0 LSB | 0.035 to 0.069 LSB | 25.05 to 25.10 uW |
  | convert | fast_hot | the four of the trace row | 0 LSB | 0.034 to 0.104 LSB | 79.17 to 79.25 uW |

  The supply-sag conversion of 3.125 mV at tt took 192 s of CPU time and 12,031 time points with the loads, against 168 s and 10,494 without (signoff sim, one thread, the two runs side by side). Without the loads four of the eight conversions at slow_cold and fast_hot of a CI job had needed one or two retries at a tighter tolerance, each a whole conversion more.

  The convert deck cannot make its own retry at a tighter tolerance. The controller's Icarus library runs once in an ngspice process: a second `tran` in the same session, after `reset` as well, prints "This VVP simulation has already run and can not be reused" and runs on with the controller's ports unconnected and no error. signoff also voids any run whose log holds "Timestep too small". The deck therefore reads the time of its last point and prints an error with it when the transient stopped short, and the command bench convert keeps its retries at 35, 20 and 10, each a run of its own.

## Benches

- **The conversion at ff, 105 C, 3.6 V with wcs passives stopped with "timestep too small" at 33.01 us (make crossings).** The gear integration stalled on the bit_high1 control line as the controller drove it, with two versions of the core. The trapezoidal method passed that point, and the bench converts since its time step may grow to 50 ns. The cause is not traced, and the case stands in the pending list.
- **The first crossings run mixed two drawn cores.** The core was redrawn while the crossings ran. `tools/crossings.py` now copies the layout before the first run and records its SHA-256.
- **The first mode-change runs of the convert bench were void.** `sum` is not a vector function in ngspice 45, so the bench counts VALID pulses as length times mean. `meas tran code find code` replaced the vector `code` with its scalar result, so a later find on it failed with "out of interval", and the DOUT vector is now `dout_code`.
- **The run of two conversions took the first conversion's VALID for the judged one.** The first VALID comes at 100.0 us, just after the 100 us shift where the search began. The search now starts 50 us into the judged conversion.
- **The convert bench showed 0.8 % of excess gain in the phase 2 and phase 3 transfers.** It read the output 0.4 us into each strobe cycle, when the comparator's kick-back had moved the outputs by about 14 mV, mostly after the decision. The waveform 3 us before the strobe matched 1.6 V - 8 r within 0.5 mV. The bench now reads the output 50 ns before each strobe.
- **The CI job took 41.1 minutes of wall time against the project's budget of 30 (`.ci/run` on a clean clone, 8 cores).** The specification rows of `signoff run signoff/tracyc.toml` took 35.9 minutes and its planted faults 3.4, against 28.5 and 0.6 before the trim repair; a second job took 39.0 minutes. The sums of the runs' wall times show where: the 63 linearity runs took 8,162 s against 6,407 s, the twelve command conversions 3,861 s against 3,223 s, the comparator's 30 samples 727 s against 559 s. Three changes cost the time. The trim's transmission gates add 12 PSP devices to the core, and the ladder bench's eight codes take 30 s against 24 s on one thread on the same deck, so every run that holds the core slows by about a quarter; inside a linearity run at slow_cold the ladder at 27 C took 41 s and the transfer bench at the corner 39 s. The wire loads of the level shifters add 14 % to each conversion, though no conversion needed a retry any more, and those of the comparator about 30 % to its bench. The planted S2 fault runs three linearity runs where it ran one ladder run. Two savings were kept: the settling bench at a truncation tolerance of 50 (322 s against 170 s at slow_cold, 0.085 against 0.078 mV) and the open-loop bench's CMFB settled for 30 us instead of 60 us (the same offset within 3 nV). Three were measured and dropped: the trim pick on the ladder bench's own residue terms instead of the transfer bench's at 27 C, which changed the pick in 12 of 63 linearity runs; the ladder bench's steps halved to 0.5 us, which moved the residue gain by 1e-4; and a quarter of the steps, which broke the bench. The budget is not met. A later clean-clone job, with the 1u/2u unity switch and the loop bench on the extracted core, took 37.8 minutes (31.5 in the specification rows, 2.8 in the planted faults), with no change made for the time.
- **The loop bench's first runs with the core read 81.8 deg at tt.** Its voltage return ratio still took the outputs for the near side of the break, which had moved to node A, across the unity switch; it now reads node A. The vcm cell's eight rppd segments then left the held operating point singular at -40 C and 3.6 V with gmin at 1e-15, at tt and fast_hot, so the bench keeps its own divider of two segments and 2 pF. With the core in the bench, the two forced operating points of the first-stage common-mode loop converge only through ngspice's transient fallback at several corners, which signoff notes; that loop prints information alone and gives no figure.
- **The model's trace read list did not compile.** Icarus does not take unpacked array parameters, so the eleven read cycles are variables set in an initial block.
- **The transfer bench's reads carried only seven digits.** `meas` keeps seven and `echo` six, too few for a charge ratio read from a 1.6 V output. The deck interpolates each read from the waveform itself and writes it from its integer parts. `compose` read a list of values with a negative one as a subtraction, so the deck sets its inputs one at a time.
- **The first `make edges` run stopped in its first round.** `signoff sim` exits with 1 when a row misses, as the trace row did at an input beside an edge, and the script took that for a failed run. It now judges each run by the conversion line of its own log, and a run without one fails.
- **The ladder bench's worst trimmed step first read 0.027 LSB at tt where the steps showed 0.044 LSB.** The same trap of `compose` as in the transfer bench: the vector held four sums instead of seven steps. The bench now fills the vector by index.

## Controller flow

- **The falling-edge output delays dropped the rising-edge ones.** The switch lines change on both clock edges, and a `set_output_delay` without `-add_delay` replaces the delays already set on a port. The falling-edge delays now carry `-add_delay`.
- **The stock flow lost the project's SDC after floorplanning.** Its scripts unset `SDC_FILE` before the clock tree is built, so `flow/config.mk` passes the file again as `TRACYC_SDC`, and `post_cts.tcl` reads it once the tree exists, because the port delays count from the tree's mean clock arrival.
