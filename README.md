# tracyc

tracyc is a 9-bit, 10 kS/s fully differential cyclic ADC for the housekeeping telemetry of a power-management chip on IHP SG13G2. One reconfigurable MDAC built around a 3-bit C-2C ladder resolves three bits in each of three phases. Between phases the residue is sampled back onto the input capacitors, and a GAIN_SEL change of those capacitors from 2 to 16 units amplifies it by 8. The analog part uses sg13_hv devices, cap_cmim and rppd on a 3.0 to 3.6 V supply. A SystemVerilog controller on a 1.2 V supply sequences the phases and runs the search. The technique follows the paper "A Low-Power Fully Differential 9-Bit C-2C Cyclic ADC" (Bako and Baric, Section II).

Every block is on transistors. The capacitor core is drawn, and every bench that holds it simulates its extraction; the other blocks are schematics. The converter is simulated with the controller co-simulated in Icarus. The model, the trim procedure, the measurement code, the logic bench and the flow are not built yet.

## Block diagram

```
VINP/VINN --[tg]--+ Cs1 (2 Cu) + Cs7 (14 Cu)        +--- Cf (2 Cu) ---+
VREFP/VREFN -[tg]-+--------- node A (ap, an) --------+----[ota]-------+-- outp/outn --[comparator]-- decision
vcm (divider) ----+ C-2C ladder, MSB node on node A                   |
                    residue: opposite output -> Cs left plates <------+
bias --> ota         tracyc_ctrl (VDDD) --[sg13g2_buf_1]--[level_up]--> every switch, strobe, CMFB clocks
```

| file | block |
|---|---|
| `cells/core.spice` | capacitor core: ladder, Cs1, Cs7, Cf, trim capacitors, n0 and n1 reset switches, every switch on them, estimated loads |
| `cells/ota.spice` | two-stage Miller fully differential OTA with switched-capacitor CMFB |
| `cells/comparator.spice` | PMOS-input StrongARM, set-reset latch, output at VDDD |
| `cells/bias.spice` | weak-inversion beta multiplier with an rppd resistor and start-up |
| `cells/vcm.spice` | rppd divider between the references with 2 pF |
| `cells/level_up.spice` | VDDD to VDD level shifter with complementary outputs |
| `cells/tg.spice` | thick-oxide transmission gate |
| `cells/tracyc_analog.spice` | analog top, connections only |
| `cells/tracyc.spice` | IP top: analog top, one kit buffer on each control line, controller |
| `rtl/tracyc_ctrl.sv` | controller |
| `rtl/tracyc_cosim.sv` | one-vector wrapper of the controller for ngspice's d_cosim |

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | controller and interface supply |
| VREFP, VREFN | input | 2.4 V, 0.8 V | references; full scale 3.2 V differential, 1 LSB 6.25 mV |
| VINP, VINN | input | 0.8 to 2.4 V | differential input, common mode 1.6 V |
| CLK | input | VDDD | 1 MHz, 100 cycles a conversion |
| RST_N | input | VDDD | asynchronous reset, active low |
| TRIM[2:0] | input | VDDD | static trim of the ladder termination |
| DOUT[8:0] | output | VDDD | offset binary code, 0 for -1.6 V |
| VALID | output | VDDD | high for one cycle when DOUT changes |

## Operation

A conversion runs continuously from the release of RST_N. Each phase searches a ladder code D from 0 to 7 so that the residue u - (D - 4) x 0.4 V lies in [0, 0.4 V). The controller assembles DOUT = 64 D1 + 8 (7 - D2) + D3 and updates DOUT with a one-cycle VALID at cycle 98. The schedule is that of the architecture plan (Conversion): a 22-cycle sample, 5 cycles of transfer and 12 of search in phase 1, and a residue sample, reset, transfer and search in phases 2 and 3. A switch closes on a rising clock edge and opens on a falling edge, so node-A switches open half a cycle before the plate switches move and the two switches of one plate never overlap.

RST_N may fall at any time. The controller returns at once to the first cycle of the sample with DOUT at 0 and VALID low, and the conversion that starts from the release is whole. A change of the input needs no reset, because the next sample takes the new input through the source impedance.

TRIM switches three capacitors of about 1 : 2 : 4 onto n0 beside the termination, which widens code 255. The ladder bench (`signoff sim signoff/tracyc.toml ladder --corner tt`) resets the ladder at mid scale as the converter does and reads each charge on node A from the voltage on a 10 pF charge meter. It also weighs Cf, the Cs1 step and Cs1 + Cs7, and prints the ladder levels in ideal steps, the residue gain, the re-centering step and the width error of code 255 as the converter defines it: the distance from the phase-1 threshold of code 4 down to the point where phases 2 and 3 reach codes 0 and 7, input-referred through Cs1 over Cf. On the extracted core without mismatch (`signoff run signoff/core.toml`) it gives:

| TRIM | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt (LSB) | -0.89 | -0.56 | -0.21 | -0.02 | +0.34 | +0.58 | +0.80 | +0.91 |
| slow_cold (LSB) | -1.51 | -1.12 | -0.73 | -0.44 | -0.22 | +0.10 | +0.39 | +0.61 |
| fast_hot (LSB) | -0.45 | -0.13 | +0.22 | +0.39 | +0.76 | +0.99 | +1.19 | +1.27 |

The termination centres the three corners on the trim's range rather than tt on the mid code, because the wiring on n0 does not scale with the MIM corners. On the schematic with the estimated loads, the converter's own strobe voltages at the four DC inputs put its phase-1 ladder levels within 0.02 LSB of the bench's, and its phase-2 residue gain of 7.989 against the capacitor ratio of 8.000 narrows code 255 by another 0.08 LSB. The design notes give the cause of the earlier 0.5 LSB disagreement between the two.

Until the trim procedure exists, every run uses the mid code 4.

### Trim procedure (not built yet)

The procedure will take two measured input levels, the lower edge of code 255 and the upper edge of code 256, and pick the code that brings their distance closest to two LSB. The decision offset moves only the edge between the two codes, so it drops out. The code is picked once for each process corner and mismatch sample at 27 C and 3.3 V, and that code is kept for the runs at the corner's own temperature and supply, as a part trimmed once in production would be.

### Core layout

`layout/pcells.py` makes each device of the core's schematic from the kit's PCells in KLayout, and `layout/core.py` places and wires them with gdstk; `make gds` writes `build/gds/core.gds`, and `make core-png` draws `doc/core_layout.png` from it. Each half is a 5 x 5 array of units inside a ring of dummies, and the N half mirrors the P half about the middle line. bit1 is the centre of each array, with the S2 pair beside it on one axis, the S1 pair on the other and n1's reset switch under the bridge to one S2 unit, beside its own substrate tie. bit2 and bit0 sit above and below the centre, Cf, Cs1 and the diagonal pairs of Cs7 are point-symmetric about it, and Cs7 fills the outer ring. The termination takes the dummy site below bit0, and the trim capacitors stand under it. The switches stand in one row along the bottom edge, between a substrate-tie strip and an N-well tie strip. Top-plate nets and driven plate nets run in separate channels.

![core layout](doc/core_layout.png)

| item | value |
|---|---|
| size | 263.0 um x 211.2 um, 0.056 mm2 |
| n1, each half | 15.4 fF, of which 4.8 fF to the substrate |
| n0, each half | 37.0 fF, of which 17.3 fF to the substrate |
| node A, each half | 59.0 fF |
| outp, outn | 33.3 fF, 34.0 fF |

The loads are the extracted layout's (`signoff extract signoff/core.toml core`, then `python3 tools/net_loads.py build/extracted/core.spice xhalfp_n1 xhalfp_n0 ap outp outn`), with the drawn capacitors excluded. Most of n1's load is the units' own fringe to node A, n0 and bit 1's plate, which acts in parallel with S2, S1 and bit 1. The part to the substrate exceeds the plan's 0.5 fF, and the trim covers its spread over the corners. S2's units are 12.45 um, the termination 11.2 um, and the trim capacitors 1.41 um, two of 1.4 um and four of 1.29 um, all set from the extracted core. The core is 2.8 times the plan's area, because its nets run in 5 um channels between the units.

`signoff run signoff/core.toml` checks the core alone: the kit's DRC deck, LVS, extraction, and two of the project's rows on the ladder bench (trim_reach: the best trim code leaves at most 0.2 LSB of width error at every corner; ladder_mismatch_sigma: the mid-code width error spreads by at most 0.3 LSB sigma over 20 samples at each corner). `make rules` measures LU.b and the wide-line spacing rules (M1.e to M5.e, M1.f to M5.f, TM2.bR) with the project's own `layout/rules.py` and fails on any violation.

## Results

Figures come from the schematic (every block on transistors, estimated loads on the core) with the kit's models, in the run `signoff run signoff/tracyc.toml` that CI made before the core was drawn. Each figure is the worst over the corners that its row names, tt, slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 105 C), and the corner column gives the corner where it was found. Power and the DC error are before trim, at the mid trim code.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| dc_error_typical | at most 1 LSB | 0 LSB on all four inputs | tt | schematic | CI, `signoff run signoff/tracyc.toml` |
| dc_error | at most 2 LSB | 0 LSB on all four inputs | every corner | schematic | CI, `signoff run signoff/tracyc.toml` |
| dc_error_supply_sag (the project's own row) | at most 2 LSB | 0 LSB on all four inputs | tt | schematic | CI, `signoff run signoff/tracyc.toml` |
| power | at most 70 uW | 44.7 uW | tt | schematic | CI, `signoff run signoff/tracyc.toml` |
| ota_dc_gain | at least 75 dB | 105.2 dB | fast_hot | schematic | CI, `signoff run signoff/tracyc.toml` |
| ota_phase_margin | at least 60 deg | 67.3 deg | slow_cold | schematic | CI, `signoff run signoff/tracyc.toml` |
| cmfb_phase_margin | at least 60 deg | 93.8 deg | slow_cold | schematic | CI, `signoff run signoff/tracyc.toml` |
| residue_settling | at most 1 mV | 0.015 mV | slow_cold | schematic; the row asks for the extracted core, which is not drawn yet | CI, `signoff run signoff/tracyc.toml` |
| comparator_offset_sigma | at most 2 mV | 0.649 mV, sigma of 30 samples | tt | schematic | CI, `signoff run signoff/tracyc.toml` |
| bias_startup | at most 20 us | 2.46 us | slow_cold | schematic | CI, `signoff run signoff/tracyc.toml` |
| model_agreement, dnl | | not measured, the model is not built | | | |
| inl, sndr (stretch) | | not measured, the model is not built | | | |
| logic_failures, logic_reset_unknowns | | not measured, the logic bench is not built | | | |
| flow_setup_slack, flow_hold_slack, flow_violations | | not measured, the flow is not built | | | |

Each block's shortest bench and one conversion also run outside CI at the crossings of the specification's ranges (`make crossings`), and the [crossings document](doc/crossings.md) records every figure with the command that made it. The run leaves the whole table in `build/signoff/tracyc/spec/table.md`. One conversion on transistors takes 5.9 CPU minutes at tt (ngspice 45, one thread, gear method), and the whole CI job took 15.5 minutes of wall time on 8 cores.

A conversion run skips the operating point, because the controller drives its reset state only after time zero. It starts from zero charge on every node with the supplies up and RST_N low, and the bias and the OTA settle within the first 3 us of the 22-cycle sample.

## Sign-off

`signoff` is a tool the project needs; it comes with the machine and is not part of this repository. `signoff run signoff/tracyc.toml` judges every row of the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason. `signoff/tracyc.limits.toml` is an unchanged copy of the specification's limits, and `signoff/tracyc.toml` adds the blocks, the benches and the project's own row dc_error_supply_sag.

## Use

The machine needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 built with libvvp, `signoff`, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Python 3 with the packages of `requirements.txt` (numpy, pytest, gdstk and klayout), and make.

Convert the default input (+3.125 mV) at tt and print the code:

    make convert

Run the tests, which install the Python packages of `requirements.txt`, build everything from source, run the Python tests and `signoff run`, and print the open items:

    make test

`make gds` alone builds the core's layout, `make rules` measures its LU.b and wide-line spacing, `make gmid` writes the gm/ID tables to `build/gmid/`, and `make convert VIN_MV=-403.125` converts another input.
