# tracyc datasheet

tracyc is a 9-bit, 10 kS/s fully differential cyclic ADC for the housekeeping telemetry of a power-management chip on IHP SG13G2. A 3-bit C-2C ladder, used as a reconfigurable MDAC around one fully differential OTA, resolves three bits in each of three phases, and a change of the input capacitors from 2 to 16 units amplifies the residue by 8 between phases. The analog part runs from 3.0 to 3.6 V, and a controller on a 1.2 V supply sequences the phases. The converter takes no reference buffer of its own and draws its references only for the ladder, the re-centering step and the common-mode divider.

## Ports

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | controller and interface supply |
| VREFP, VREFN | input | 2.4 V, 0.8 V | references; full scale 3.2 V differential, 1 LSB 6.25 mV |
| VINP, VINN | input | 0.8 to 2.4 V | differential input, common mode 1.6 V |
| CLK | input | VDDD | 1 MHz, 100 cycles a conversion |
| RST_N | input | VDDD | reset, active low |
| TRIM[2:0] | input | VDDD | static trim of the ladder termination, set once a part |
| DOUT[8:0] | output | VDDD | offset binary code; 0 up to -1.59375 V, 511 from +1.59375 V |
| VALID | output | VDDD | high for one cycle when DOUT changes |

## Operation

The converter runs continuously from the release of RST_N, one conversion every 100 clock cycles. Each phase searches the ladder code D from 0 to 7 that leaves the residue u - (D - 4) x 0.4 V in [0, 0.4 V), one comparator strobe a bit. DOUT = 64 D1 + 8 (7 - D2) + D3, because the crossed residue sampling inverts the residue in phase 2.

| step | cycles | what happens |
|---|---|---|
| phase 1 sample | 22 | the input is sampled on Cs1 with the OTA in unity feedback, which stores its offset |
| phase 1 transfer | 5 | Cs1 moves its charge onto Cf |
| phase 1 search | 13 | three strobes of 4 cycles each resolve D1, and a cycle in which the comparator's kick leaves node A |
| phase 2 residue sample | 4 | Cs leaves node A, the ladder takes the decided code, and Cs1 and Cs7 take the residue from the opposite output |
| phase 2 reset | 3 | OTA in unity feedback, ladder back at code 4 |
| phase 2 transfer | 8 | the residue, amplified by 8 and re-centred by half the full scale, settles on Cf |
| phase 2 search | 16 | bit 2 strobed at once, bits 1 and 0 in 7 cycles each, then the kick's cycle |
| phase 3 residue sample, reset, transfer | 15 | as in phase 2 |
| phase 3 search | 12 | bit 2 strobed at once, bits 1 and 0 in 6 and 5 cycles |
| margin | 2 | DOUT and VALID are updated |

DOUT changes at the start of cycle 98 of a conversion, with VALID high for that cycle. The input is sampled in cycles 0 to 21, so the code appears 76 cycles after its sample ends. Capture DOUT on the falling CLK edge while VALID is high.

RST_N asserts at once and may fall at any time: the controller returns to the first cycle of the sample, DOUT goes to 0 and VALID low. Two register stages release it on the second rising CLK edge, and the first conversion then starts. A change of the input needs no reset.

## Electrical characteristics

VDD 3.0 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 105 C, references 2.4 V and 0.8 V, CLK 1 MHz. Typical is tt at 27 C and 3.3 V; worst is the worst over tt, slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 105 C, bcs passives), or over the samples where the row has them. Every figure comes from the CI job's `signoff run signoff/tracyc.toml`. "Schematic, core extracted" is every block on its schematic with the capacitor core extracted from its layout; "model" is the real-number model with the parameters of block simulations of the same corner and sample, on the extracted core.

| parameter | limit | typical | worst | where | source |
|---|---|---|---|---|---|
| resolution | | 9 bits | | | |
| conversion rate | | 10 kS/s | | | |
| DC code error after trim, four inputs beside the phase-1 thresholds | at most 1 LSB at tt, 2 LSB at every corner | 0 LSB | 0 LSB | every corner | schematic, core extracted |
| DC code error while VDD falls from 3.6 V to 3.0 V in 3 us, mid trim | at most 2 LSB | 0 LSB | | tt | schematic, core extracted |
| code error after a full-scale conversion, and after a reset in phase 2 | at most 1 LSB | 0 LSB | | tt, 796.875 mV | schematic, core extracted |
| model against transistors, same input and trim | at most 1 LSB | 0 LSB | 0 LSB | every corner | schematic, core extracted, and model |
| model against transistors along a conversion, input-referred, eleven reads (the project's trace row) | at most 0.1 LSB | 0.083 LSB | 0.105 LSB (unmet) | fast_hot, 3.125 mV | schematic, core extracted, and model |
| DNL after trim | at most 0.6 LSB | 0.055 LSB | 0.474 LSB | tt sample 19 of 20 | model |
| INL after trim, endpoint fit | at most 0.5 LSB (stretch) | 0.056 LSB | 0.144 LSB | slow_cold | model |
| SNDR, 100.1 Hz full-scale sine | at least 53 dB (stretch) | 55.84 dB | 55.62 dB | slow_cold | model with `.noise` estimate |
| power from VDD, references excluded | at most 70 uW at tt | 45.8 uW | | tt | schematic, core extracted |
| OTA open-loop DC gain | at least 75 dB | 107.3 dB | 105.1 dB | fast_hot, 105 C, 3.0 V | schematic |
| OTA phase margin, phase-1 sample, each output through the unity switch onto node A | at least 60 deg | 78.7 deg | 71.7 deg | fast_hot, -40 C, 3.6 V | schematic, core extracted |
| CMFB phase margin, same loop | at least 60 deg | 101.5 deg | 101.5 deg | tt | schematic, core extracted |
| residue settling, 8 us into the gain-of-8 transfer | at most 1 mV | 0.011 mV | 0.075 mV | slow_cold | schematic, core extracted |
| comparator offset, sigma of 30 samples | at most 2 mV (0.50 mV, the project's share of the decision offset) | 0.641 mV (share unmet) | | tt | schematic |
| OTA offset, sigma of 30 samples | at most 0.35 mV (0.30 mV, the project's share of the decision offset) | 0.421 mV (unmet) | | tt | schematic |
| bias start-up after VDD | at most 20 us | 1.94 us | 2.46 us | slow_cold | schematic |

The power drawn from VDD at each corner, from the same convert runs (schematic, core extracted):

| corner | tt | slow_cold | fast_hot |
|---|---|---|---|
| power (uW) | 45.8 | 25.1 | 79.2 |

The specification holds power to 70 uW at the typical corner alone. The current from VDD is 8.4 uA at slow_cold and 22.0 uA at fast_hot. The controller draws about 0.05 uW from VDDD.

`make plots` draws this plot and the others from the tt runs of the same job, and `make core-png` the layout. DNL and INL at tt without mismatch, from the lower edge of every code found to LSB/128 on the model without noise:

![DNL and INL against code, tt](linearity.png)

## Trim

TRIM adds three capacitors of about 1 : 2 : 4 on the ladder's termination node, which widens code 255 in steps of 0.24 to 0.32 LSB at tt over a span of 2.0 LSB, and moves the other phase-1 steps as a load on that node alone (ladder bench on the extracted core, `signoff run signoff/core.toml` of the same CI job). Trim each part once at 27 C and 3.3 V:

1. For each TRIM code from 0 to 7, ramp the input slowly across mid scale and record the input where the code first reaches 255 and the input where it first reaches 257.
2. Keep the code whose distance between the two inputs is closest to two LSB (12.5 mV); on equal distances keep the lower code.
3. Tie TRIM to that code.

The comparator's offset moves only the edge between codes 255 and 256, so it drops out of the distance. The code holds over the temperature and supply ranges.

In the CI runs the procedure picked code 4 at tt, 5 at slow_cold and 1 at fast_hot without mismatch. Over the 20 mismatch samples of each corner it picked codes 2 to 5 at tt, 4 to 6 at slow_cold and 0 to 3 at fast_hot; no sample took the highest code and two took the lowest.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient. The noise is therefore an estimate from `.noise` runs on two separate benches: the sampling switch's kT/C noise on Cs1, charged from an ideal source against an ideal right plate (sample_noise), and the OTA's output noise in unity feedback on 2.1 pF loads (ota_open_loop), both input-referred. Neither holds the noise that node A's own network adds during the sample, when node A reaches the OTA's output only through the unity switch and carries the ladder and its wiring, so the noise stored with each sample is higher than the total below. From the spectrum bench of the same job, on the schematic OTA and switch:

| corner | kT/C (uV rms) | OTA (uV rms) | total (uV rms) |
|---|---|---|---|
| tt | 133.2 | 187.5 | 230.1 |
| slow_cold | 112.0 | 155.0 | 191.2 |
| fast_hot | 157.6 | 217.5 | 268.6 |

Against the quantisation noise of 1.80 mV rms (one LSB over the square root of 12), the total costs the SNDR about 0.1 dB. The spectrum is the tt run:

![output spectrum, tt](spectrum.png)

The settling of the gain-of-8 transfer with a full-scale residue at tt, from the residue_settling bench, is:

![residue transfer, tt](settling.png)

## Integration

- **References.** VREFP and VREFN charge the ladder and Cs1's step in every transfer and feed the 500 kOhm common-mode divider. Every figure here was simulated with each reference driven through 20 Ohm, so the references need a source that stays within that impedance at the clock rate, which decoupling beside the macro gives.
- **Supply.** Decouple VDD to VSS beside the macro. The dc_error_supply_sag figure holds while VDD falls from 3.6 V to 3.0 V in 3 us during the phase 2 transfer.
- **Input.** Every figure was simulated with each input driven through 10 kOhm. The input sees Cs1 (two units, 0.47 pF a side) through a switch for the 22 cycles of the sample.
- **VDDD.** The controller, its inputs and DOUT and VALID run at VDDD from 1.08 to 1.32 V. The level shifters inside the macro take the controller's lines up to VDD.
- **Simulation.** The IP's SPICE view, with the controller's compiled Icarus library co-simulated through d_cosim, runs in ngspice with gear integration, reltol 1e-4, an XSPICE truncation tolerance of 50 (xtrtol) and KLU, as the convert bench sets them. With the trapezoidal method or a looser reltol, transients stall with "timestep too small" where the comparator's latch flips. The controller drives its reset state only after time zero, and at an operating point every switch would be open with node A floating, so the convert bench starts the transient from zero charge with the supplies up and RST_N low (`tran 1n <stop> 0 50n uic`); a first step of 10 ns stalled in the start-up at trim code 1. The controller's library runs once in an ngspice process, and a second transient in the same process goes on with the controller's ports dead and no error, so each transient needs a process of its own. A conversion that still stalls at these settings, where a level shifter flips, is run again by the convert command bench, each time in a new process, at truncation tolerances of 35, 20 and 10 in turn.

## Layout

The drawn capacitor core measures 263.0 um by 215.2 um (`make gds`). The controller, routed by the kit's stock OpenROAD flow in the flow bench of the same job, has 482 standard cells (fill aside) of 7,315.7 um2 on a die of 161.24 um by 161.24 um, with a setup slack of 9.388 ns and a hold slack of 0.102 ns over the slow and fast Liberty corners.

![core layout](core_layout.png)

## Known limits

- **Model along a conversion.** At fast_hot the model follows the transistors within 0.105 LSB at the convert bench's reads, against the project's 0.1 LSB; at tt and slow_cold within 0.083 and 0.071 LSB. The lower edges of codes 127, 128, 255, 256, 383 and 384 on transistors lay within 0.2 LSB of the model's at the three corners, and 15 of the 18 within 0.1 LSB, on the core before the trim repair (`make edges`, the edges document); they were not measured again.
- **Decision offset.** The OTA's and the comparator's offsets are 0.421 mV and 0.641 mV sigma (30 samples at tt, schematic, the CI job), 0.77 mV together against the architecture's 0.6 mV, split as 0.30 mV and 0.50 mV; the OTA's also misses the specification's 0.35 mV. A longer OTA pair gives 0.300 mV and a larger comparator pair 0.471 mV (schematic, `signoff sim` runs outside CI), but with either the model no longer follows the converter within 0.1 LSB along a conversion (design notes, OTA and Comparator). The DNL figures above include the present offsets.
- **Corners.** The rows are judged at the three corners above, and the OTA's loop margins, with the loop closed through the unity switch as above, also at ss with bcs passives at -40 C and 3.0 V (69.63 deg and 103.68 deg, `signoff run signoff/ota_corners.toml`). The other crossings of the specification's ranges are run outside CI.
