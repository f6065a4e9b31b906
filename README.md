# tracyc

tracyc is a 9-bit, 10 kS/s fully differential cyclic ADC for the housekeeping telemetry of a power-management chip on IHP SG13G2. One reconfigurable MDAC built around a 3-bit C-2C ladder resolves three bits in each of three phases. Between phases the residue is sampled back onto the input capacitors, and a GAIN_SEL change of those capacitors from 2 to 16 units amplifies it by 8. The analog part uses sg13_hv devices, cap_cmim and rppd on a 3.0 to 3.6 V supply. A SystemVerilog controller on a 1.2 V supply sequences the phases and runs the search. The technique follows the paper "A Low-Power Fully Differential 9-Bit C-2C Cyclic ADC" (Bako and Baric, Section II).

Every block is on transistors. The capacitor core is drawn, and every bench that holds it simulates its extraction; the other blocks are schematics. The converter is simulated with the controller co-simulated in Icarus. A real-number model of the converter, whose parameters come from block simulations of the same corner and mismatch sample, carries the linearity and the spectrum. The [datasheet](doc/datasheet.md) describes the converter for its users.

## Block diagram

```
VINP/VINN --[tg]--+ Cs1 (2 Cu) + Cs7 (14 Cu)        +--- Cf (2 Cu) ---+
VREFP/VREFN -[tg]-+--------- node A (ap, an) --------+----[ota]-------+-- outp/outn --[comparator]-- decision
vcm (divider) ----+ C-2C ladder, MSB node on node A                   |
                    residue: opposite output -> Cs left plates <------+
bias --> ota         tracyc_digital (VDDD) --[sg13g2_buf_1]--[level_up]--> every switch, strobe, CMFB clocks
```

| file | block |
|---|---|
| `cells/core.spice` | capacitor core: ladder, Cs1, Cs7, Cf, trim capacitors, n0 and n1 reset switches, every switch on them |
| `cells/ota.spice` | two-stage Miller fully differential OTA with switched-capacitor CMFB |
| `cells/comparator.spice` | PMOS-input StrongARM, set-reset latch, output at VDDD |
| `cells/bias.spice` | weak-inversion beta multiplier with an rppd resistor and start-up |
| `cells/vcm.spice` | rppd divider between the references with 2 pF |
| `cells/level_up.spice` | VDDD to VDD level shifter with complementary outputs |
| `cells/tg.spice` | thick-oxide transmission gate |
| `cells/tracyc_analog.spice` | analog top, connections only |
| `cells/tracyc.spice` | IP top: analog top, one kit buffer on each control line, controller |
| `rtl/tracyc_digital.sv` | digital top: reset synchroniser and controller |
| `rtl/tracyc_reset_sync.sv` | RST_N synchroniser, asynchronous assertion and release on the second rising edge |
| `rtl/tracyc_ctrl.sv`, `rtl/tracyc_schedule.sv`, `rtl/tracyc_ladder_code.sv` | controller: cycle count, search registers, DOUT and VALID; switch states of each cycle; ladder code under trial |
| `rtl/tracyc_cosim.sv` | one-vector wrapper of the digital top for ngspice's d_cosim |
| `model/tracyc_model.sv` | real-number model of the analog top, run in Icarus beside the controller |
| `model/run_model.py` | block simulations for the model's parameters, the trim, and the convert, linearity and spectrum jobs |
| `model/logic_tb.sv`, `model/logic_bench.py` | the controller's self-checking bench and reset test |
| `tools/trim.py`, `tools/measure.py` | trim procedure; DNL, INL and SNDR |
| `flow/` | the controller through the kit's stock OpenROAD flow |
| `layout/` | the core's layout and the project's own rule measurements |

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | controller and interface supply |
| VREFP, VREFN | input | 2.4 V, 0.8 V | references; full scale 3.2 V differential, 1 LSB 6.25 mV |
| VINP, VINN | input | 0.8 to 2.4 V | differential input, common mode 1.6 V |
| CLK | input | VDDD | 1 MHz, 100 cycles a conversion |
| RST_N | input | VDDD | reset, active low; asserts at once and releases on the second rising CLK edge |
| TRIM[2:0] | input | VDDD | static trim of the ladder termination |
| DOUT[8:0] | output | VDDD | offset binary code, 0 for -1.6 V |
| VALID | output | VDDD | high for one cycle when DOUT changes |

## Operation

A conversion runs continuously from the release of RST_N. Each phase searches a ladder code D from 0 to 7 so that the residue u - (D - 4) x 0.4 V lies in [0, 0.4 V). The controller assembles DOUT = 64 D1 + 8 (7 - D2) + D3 and updates DOUT with a one-cycle VALID at cycle 98. The schedule is that of the architecture plan (Conversion): a 22-cycle sample, 5 cycles of transfer and 12 of search in phase 1, and a residue sample, reset, transfer and search in phases 2 and 3. A switch closes on a rising clock edge and opens on a falling edge, so node-A switches open half a cycle before the plate switches move and the two switches of one plate never overlap.

The transfers of phases 2 and 3 leave the ladder at code 4, which is bit 2's trial code, so bit 2 is strobed in the first cycle after each transfer (cycles 55 and 86), 8 cycles after the transfer begins, and bits 1 and 0 take 7 cycles each in phase 2 and 6 and 5 in phase 3. Cs stays on node A for the cycle after the last strobe of phases 1 and 2 (cycles 39 and 70), so that the comparator's kick has left node A before Cs leaves it, and the ladder holds the last trial code through that cycle. It moves to the decided code half a cycle after Cs has left node A, with the residue sample's plates (cycles 40 to 42 and 71 to 73), where node A's feedback factor is high and the step settles within the sample.

RST_N may fall at any time. The controller returns at once to the first cycle of the sample with DOUT at 0 and VALID low. Two register stages pass the release on at the second rising edge, so a release next to a clock edge cannot leave the registers split between two cycles, and the conversion that starts from it is whole. A change of the input needs no reset, because the next sample takes the new input through the source impedance.

### Trim

TRIM switches three capacitors of about 1 : 2 : 4 onto n0 beside the termination, which widens code 255. Each trim capacitor has two transmission gates: with its bit set, the plate goes to VCM and the capacitor loads n0; with its bit clear, the plate is shorted to n0, so that the capacitor holds no charge and n0 carries only the plate's own stray. Each capacitor is therefore sized to exceed its plate's stray by one, two or four steps. The plates, their switches and their wires touch n0, VCM and vss alone, so each trim bit acts as a load on n0: it moves the phase-1 step from code 1 to 2 by +0.42 to +0.43 and every bit-0 step by -0.69 to -0.73 times what it moves the step from code 3 to 4, in every pair of codes that differ in that bit (ladder bench, extracted core, tt), as an ideal C-2C ladder does (+0.43 and -0.71).

The ladder bench (`signoff sim signoff/tracyc.toml ladder --corner tt`) resets the ladder at mid scale as the converter does and reads each charge on node A from the voltage on a 10 pF charge meter. It also weighs Cf, the Cs1 step and Cs1 + Cs7, and prints the eight ladder levels, the residue gain, the re-centering step and the width error of code 255 as the converter defines it: the distance from the phase-1 threshold of code 4 down to the point where phases 2 and 3 reach codes 0 and 7, input-referred through Cs1 over Cf. It weighs the levels, Cf and Cs1's step twice in one transient, with Cs7's right plates on VCM as in phase 1 and on node A as in phases 2 and 3, takes the phase-1 threshold and the input scale from the first and the rest from the second, and prints the seven phase-1 step errors of each trim code. With `trimmed=1` it steps the eight codes again at 27 C and 3.3 V and prints the worst phase-1 step error at the corner's own temperature and supply for the code that is best there, as a part is trimmed. On the extracted core without mismatch (`signoff run signoff/core.toml`) the width error of code 255 is:

| TRIM | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt (LSB) | -1.13 | -0.81 | -0.53 | -0.27 | +0.05 | +0.35 | +0.61 | +0.85 |
| slow_cold (LSB) | -1.79 | -1.41 | -1.10 | -0.78 | -0.52 | -0.16 | +0.13 | +0.43 |
| fast_hot (LSB) | -0.37 | -0.11 | +0.14 | +0.34 | +0.71 | +0.95 | +1.17 | +1.36 |

The steps are 0.24 to 0.32 LSB at tt. They are wider than the plan's 0.2 to 0.25 LSB, because the wiring and shields on n0 do not scale with the MIM corners, so the corners sit 0.6 to 0.7 LSB either side of tt and the eight codes must span them and the ladder's mismatch. fast_hot and slow_cold still leave 0.37 and 0.43 LSB beyond their nominal codes at the range's ends, three sigma of the mismatch of code 255 (0.12 LSB, ladder_mismatch_sigma).

The trim procedure (`tools/trim.py`) takes two measured input levels for each trim code, the lower edge of code 255 and the upper edge of code 256, and picks the code that brings their distance closest to two LSB; on equal distances it takes the lower code. The decision offset moves only the edge between the two codes, so it drops out. The code is picked once for each process corner and mismatch sample at 27 C and 3.3 V, and kept for the runs at the corner's own temperature and supply, as a part trimmed once in production would be. In the project the two levels are read on the model: a ramp of one LSB steps across +/-400 mV finds each edge, and a ramp of LSB/32 steps across that interval reads it.

### Model

`model/tracyc_model.sv` stands in for the analog top beside the controller in Icarus. Each step is the charge equation of its phase: the sample on Cs1 with the OTA's offset stored; the ladder level of the code under test for the trim in use, from the phase-1 set in phase 1 and from the set of phases 2 and 3 after it; the residue sample, which holds g r + o of the output r with the OTA's offset taken out; the transfer, which gives the next phase the input O - G r' of the held residue r'; the OTA's finite gain in each closed loop; the comparator's offset; and the fraction of each transfer that has settled by the strobe from the OTA's unity-gain frequency and the feedback factor. g, o, G and O belong to each residue path, phase 1 into phase 2 and phase 2 into phase 3.

Its parameters come from block simulations of the same corner and mismatch sample with the extracted core, never typed in. The ladder bench gives the levels of all eight trim codes in both arrangements, with Cs7's right plates on VCM as in phase 1 and on node A as in phases 2 and 3, and Cs1's phase-1 step. The transfer bench (`benches/transfer.sp`) runs the converter's own switch sequence on the core with the OTA and its CMFB in the loop, from the end of a search through the residue sample and the next transfer, with forced ladder codes, for three residues along both paths; `model/transfer.py` fits each path's g, o, G and O as charge ratios, with the OTA's static error and offset taken out and each next-phase input read at a code that brings the output within 0.4 V. ota_open_loop gives the OTA's gain, unity-gain frequency and offset, which its settling transient in unity feedback gives as the offset bench does, and the comparator bench's offset search gives the comparator's. The ladder and transfer benches run at the corner's conditions and again at 27 C and 3.3 V for the trim.

The model without noise prints its output at the convert bench's eleven reads, just before each of the nine strobes and at the end of the two residue samples, at the same cycle and edge of its own run. The convert bench's trace_lsb is the worst difference between the transistors and the model over the reads whose transistor output lies within 0.8 V differential, the two residues always among them, referred to the input: phase-1 reads and the first residue as they are, phase-2 reads and the second residue divided by 8, phase-3 reads by 64. Where the two runs' decisions differ before a read, the figure is left out and its row fails (`tools/trace.py`).

Three command benches run the model through `model/run_model.py`. convert trims the part, converts one input on transistors with the chosen code and on the model, and prints error_lsb, power_uw, model_diff_lsb and trace_lsb, so every DC figure is after trim. linearity finds the lower edge of every code on the model without noise, bracketed on a ramp of LSB/4 steps and halved five times to LSB/128, and `tools/measure.py` takes DNL and INL from those edges by the endpoint fit. spectrum converts a coherent full-scale sine of 4,096 samples with 41 cycles (100.1 Hz at 10 kS/s) and takes the SNDR from the signal bin against everything but DC; it alone carries noise, the sampling noise on Cs1 and the OTA's noise in unity feedback from `.noise` runs as an estimate, drawn with a fixed seed and added to each sample; the datasheet's Noise section says what the estimate leaves out.

### Controller

`model/logic_tb.sv` drives the controller with the model set to the ideal quantiser. It converts inputs beside every phase-1 and phase-2 threshold, both ends of the range and beyond them, and two conversions in a row, checks each code against the ideal quantiser, DOUT between codes, VALID's cycle and width, every output while reset holds, that Cs leaves node A no sooner than a cycle after a strobe ends, and that Cs1 leaves it no sooner than three cycles after a ladder plate last moved, and prints failures; a reset test drives RST_N at points all over the cycle and counts the outputs that are unknown once reset has been applied. `flow/run_flow.py` takes the digital top through the kit's stock OpenROAD flow (Yosys with `read_slang`, sg13g2_stdcell, 40 % utilisation) and times the routed block at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

### Core layout

`layout/pcells.py` makes each device of the core's schematic from the kit's PCells in KLayout, and `layout/core.py` places and wires them with gdstk; `make gds` writes `build/gds/core.gds`, and `make core-png` draws `doc/core_layout.png` from it. Each half is a 5 x 5 array of units inside a ring of dummies, and the N half mirrors the P half about the middle line. bit1 is the centre of each array, with the S2 pair beside it on one axis, the S1 pair on the other and n1's reset switch under the bridge to one S2 unit, beside its own substrate tie. bit2 and bit0 sit above and below the centre, Cf, Cs1 and the diagonal pairs of Cs7 are point-symmetric about it, and Cs7 fills the outer ring. The termination takes the dummy site below bit0, and the trim capacitors stand under it, the plates of different bits at least 1.7 um apart under n0's TopMetal1. The switches stand in one row along the bottom edge, between a substrate-tie strip and an N-well tie strip. Top-plate nets and driven plate nets run in separate channels. Node A leaves the array on Metal3 and Metal4 down one channel beside the centre column, between a Metal4 vss line and under Metal5 vss strips, and Metal5 vss strips stand between the S2 units and the Cs plates; the array bus carries the Cs left-plate and Cf far-plate tracks on Metal2 under a Metal3 vss plate. Cs's top plates, which float between a residue sample and the next transfer, are kept from the ladder: TopMetal1 vss strips stand in the channels where they face n1 and n0, their bus tracks run on Metal2 under a Metal3 vss plate, vss columns flank their switches, and bit 2's plate leaves the array under the dummies. The nets that move while node A holds a charge (the Cs left plates, the outputs and the switches' gate lines) then couple into each node A by 0.517 fF, into n1 by 0.045 fF and into n0 by 0.033 fF. Of node A's, 0.19 fF comes from the output across the unity switch's own source and drain and 0.26 fF from the gate lines of node A's three switches; the Cs left plates give 0.07 fF, within the plan's 0.35 fF for them (architecture plan, Layout). The ladder's nodes couple into Cs1's top plate by 0.099 fF and into Cs7's by 0.058 fF in each half.

![core layout](doc/core_layout.png)

| item | value |
|---|---|
| size | 263.0 um x 215.2 um, 0.057 mm2 |
| n1, each half | 18.6 fF, of which 9.0 fF to vss |
| n0, each half | 41.1 fF, of which 21.5 fF to vss |
| node A, each half | 53.1 fF |
| outp, outn | 33.4 fF, 34.1 fF |

The loads are the extracted layout's (`signoff extract signoff/core.toml core`, then `python3 tools/net_loads.py build/extracted/core.spice xhalfp_n1 xhalfp_n0 ap outp outn`), with the drawn capacitors excluded. Most of n1's load is the units' own fringe to node A, n0 and bit 1's plate, which acts in parallel with S2, S1 and bit 1, and the shields to vss. The part to vss exceeds the plan's 0.5 fF, and the trim covers its spread over the corners. S2's units are 12.52 um and bit 2 is 12.51 um, so that bit 1 weighs half of bit 2 after trim; the termination is 10.62 um, and the trim capacitors 2.01 um, two of 1.89 um and two of 2.25 um, all set from the extracted core. The trim tracks lie on the array bus in the order of bits 2, 1 and 0, so that no trim column crosses another bit's track but trim 0's, and n0 runs on Metal5 between the capacitor rows and between trim 1 and trim 0; each trim plate then takes 0.05 to 0.22 fF from the others, plate 1 takes 0.01 fF from bit 1's plate, and no plate takes more than 0.01 fF from node A. The core is 2.8 times the plan's area, because its nets run in 5 um channels between the units.

`signoff run signoff/core.toml` checks the core alone: the kit's DRC deck, LVS, extraction, and three of the project's rows on the ladder bench (trim_reach: the best trim code leaves at most 0.2 LSB of width error at every corner; ladder_mismatch_sigma: the mid-code width error spreads by at most 0.3 LSB sigma over 20 samples at each corner; trimmed_step_error: at the code that is best at 27 C and 3.3 V for the corner's process, no phase-1 step errs by more than 0.15 LSB at the corner's own temperature and supply). `make rules` measures LU.b and the wide-line spacing rules (M1.e to M5.e, M1.f to M5.f, TM2.bR) with the project's own `layout/rules.py` and fails on any violation.

## Results

Every figure below comes from the CI job's `signoff run signoff/tracyc.toml` (`make test` on a clean clone). Each is the worst over the corners that its row names, tt, slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 105 C, bcs passives), and the corner column gives the corner where it was found. "Schematic, core extracted" means every block on its schematic with the capacitor core extracted from its layout (capacitance only), and "model" the real-number model with the parameters of block simulations on that netlist. The convert rows are after trim, the supply-sag and mode-change rows at the mid trim code.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| dc_error_typical | at most 1 LSB | 0 LSB on all four inputs | tt | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |
| dc_error | at most 2 LSB | 0 LSB on all four inputs | every corner | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |
| model_agreement | at most 1 LSB | 0 LSB on all four inputs | every corner | schematic, core extracted, and model | CI, `signoff run signoff/tracyc.toml` |
| power | at most 70 uW | 45.8 uW | tt | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |
| ota_dc_gain | at least 75 dB | 105.1 dB | fast_hot | schematic | CI, `signoff run signoff/tracyc.toml` |
| ota_phase_margin | at least 60 deg | 75.8 deg | fast_hot | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |
| cmfb_phase_margin | at least 60 deg | 101.5 deg | tt | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |
| residue_settling | at most 1 mV | 0.075 mV | slow_cold | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |
| comparator_offset_sigma | at most 2 mV | 0.641 mV, sigma of 30 samples | tt | schematic | CI, `signoff run signoff/tracyc.toml` |
| bias_startup | at most 20 us | 2.46 us | slow_cold | schematic | CI, `signoff run signoff/tracyc.toml` |
| dnl | at most 0.6 LSB | 0.474 LSB, all 60 samples met | tt sample 19 | model | CI, `signoff run signoff/tracyc.toml` |
| inl (stretch) | at most 0.5 LSB | 0.144 LSB | slow_cold | model | CI, `signoff run signoff/tracyc.toml` |
| sndr (stretch) | at least 53 dB | 55.62 dB | slow_cold | model, noise estimated from `.noise` | CI, `signoff run signoff/tracyc.toml` |
| logic_failures | 0 | 0 |  | controller and model in Icarus | CI, `signoff run signoff/tracyc.toml` |
| logic_reset_unknowns | 0 | 0 |  | controller in Icarus | CI, `signoff run signoff/tracyc.toml` |
| flow_setup_slack | at least 0 ns | 9.388 ns | slow Liberty corner | routed controller | CI, `signoff run signoff/tracyc.toml` |
| flow_hold_slack | at least 0 ns | 0.102 ns | fast Liberty corner | routed controller | CI, `signoff run signoff/tracyc.toml` |
| flow_violations | 0 | 0 |  | routed controller | CI, `signoff run signoff/tracyc.toml` |
| trace (own row) | at most 0.1 LSB | 0.105 LSB at 3.125 mV; unmet, in the pending list | fast_hot | schematic, core extracted, and model | CI, `signoff run signoff/tracyc.toml` |
| dc_error_supply_sag (own row) | at most 2 LSB | 0 LSB on all four inputs | tt | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |
| ota_offset_sigma (own row) | at most 0.35 mV | 0.421 mV, sigma of 30 samples; unmet, in the pending list | tt | schematic | CI, `signoff run signoff/tracyc.toml` |
| decision_offset_ota (own row) | at most 0.30 mV | 0.421 mV, sigma of 30 samples; unmet, in the pending list | tt | schematic | CI, `signoff run signoff/tracyc.toml` |
| decision_offset_comparator (own row) | at most 0.50 mV | 0.641 mV, sigma of 30 samples; unmet, in the pending list | tt | schematic | CI, `signoff run signoff/tracyc.toml` |
| dc_error_after_full_scale (own row) | at most 1 LSB | 0 LSB | tt | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |
| dc_error_after_reset (own row) | at most 1 LSB | 0 LSB | tt | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |
| ota_dc_gain_range_ends (own row) | at least 75 dB | 105.1 dB at 105 C, 3.0 V | fast_hot | schematic | CI, `signoff run signoff/tracyc.toml` |
| ota_phase_margin_range_ends (own row) | at least 60 deg | 71.7 deg at -40 C, 3.6 V | fast_hot | schematic, core extracted | CI, `signoff run signoff/tracyc.toml` |

The OTA's loop margins are those of the loop as the phase-1 sample closes it (`benches/ota_loop.sp`): each output reaches its node A through the extracted core's unity switch, node A carries Cs1, Cf, the ladder at code 4 and the OTA's input, and the comparator in reset loads the outputs.

The trace row reads at most 0.083 LSB at tt, 0.071 LSB at slow_cold and 0.105 LSB at fast_hot, each at 3.125 mV; the design notes (Converter and controller) give its attempts and what remains. Without mismatch, the linearity bench of the same run gives a DNL of 0.055, 0.164 and 0.141 LSB at tt, slow_cold and fast_hot, at trim codes 4, 5 and 1 (model); over the 20 samples of each corner the worst is 0.474, 0.459 and 0.430 LSB. The two decision-offset rows split the architecture's 0.6 mV sigma of the OTA and the comparator together as 0.30 mV and 0.50 mV; the design notes (OTA, Comparator) give the resizes tried and why each was held back. In the core's configuration of the same job, trimmed_step_error reads 0.127 LSB (slow_cold), trim_reach 0.122 LSB and ladder_mismatch_sigma 0.151 LSB, and in the OTA's corner configuration the loop margins at ss with bcs passives, -40 C and 3.0 V are 69.63 deg and 103.68 deg. In the flow bench of the same run, the routed controller has 482 standard cells (fill aside) of 7,315.7 um2 on a die of 161.24 um by 161.24 um.

Each block's shortest bench and one conversion also run outside CI at the crossings of the specification's ranges (`make crossings`), and the [crossings document](doc/crossings.md) records every figure with the command that made it; it was not rerun on the present core and schedule. The run leaves the whole table in `build/signoff/tracyc/spec/table.md`.

In the convert runs of one CI job on a clean clone, every conversion finished at the bench's own truncation tolerance of 50, without a retry. The job (`.ci/run` with an empty HOME) took 37.8 minutes of wall time on 8 cores against the project's budget of 30 minutes, 31.5 of them in the specification rows of `signoff run signoff/tracyc.toml` and 2.8 in its planted faults; two later jobs on clean clones, of commits whose changes touch only documents, plots, a reason in the pending list and a printed line, took 41.2 minutes with the same figures and 46.0 minutes with the same verdicts and unmet figures. The budget is missed: the trim's transmission gates slow every simulation of the core by about a quarter (the ladder bench's eight codes take 30 s against 24 s, one thread), the wire loads of the level shifters add about 14 % to each conversion and those of the comparator about 30 % to its bench, and the planted S2 fault now runs three linearity runs.

A conversion run skips the operating point, because the controller drives its reset state only after time zero. It starts from zero charge on every node with the supplies up and RST_N low, and the bias and the OTA settle within the first 3 us of the 22-cycle sample.

## Sign-off

`signoff` is a tool the project needs; it comes with the machine and is not part of this repository. `signoff run signoff/tracyc.toml` judges every row of the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason. `signoff/tracyc.limits.toml` is an unchanged copy of the specification's limits, and `signoff/tracyc.toml` adds the blocks, the benches, the planted faults and the project's own rows. Two small configurations of the project's own run beside it: `signoff/core.toml` checks the drawn core alone (see Core layout), and `signoff/ota_corners.toml` holds the OTA's loop margins at ss with bcs passives at -40 C and 3.0 V, a pairing that the specification's corners leave out; `make test` runs all three.

## Use

The machine needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 built with libvvp, `signoff`, the IHP SG13G2 kit under `$PDK_ROOT`, the OpenROAD flow under `$FLOW_HOME`, KLayout, Python 3 with the packages of `requirements.txt` (numpy, pytest, pytest-xdist, gdstk, klayout and matplotlib), and make.

Convert the default input (+3.125 mV) at tt after trim and print the code:

    make convert

Run the tests, which install the Python packages of `requirements.txt`, build everything from source, run the Python tests and the three `signoff run` configurations, and print the open items:

    make test

`make gds` alone builds the core's layout, `make rules` measures its LU.b and wide-line spacing, `make gmid` writes the gm/ID tables to `build/gmid/`, `make convert VIN_MV=-403.125` converts another input, and `make plots` redraws the datasheet's plots from the runs that `make test` leaves in `build/`. Two targets run outside CI: `make edges` bisects the lower edges of codes 127, 128, 255, 256, 383 and 384 on transistors at tt, slow_cold and fast_hot beside the model's (the [edges document](doc/edges.md) records them), and `make split` compares, on three mismatch samples at tt, the transfer bench on each sample with the terms that a run without mismatch would give it.
