# Crossings of the specification's ranges

CI judges every row at three corners. tt is typical throughout, slow_cold pairs ss transistors with -40 C, 3.0 V and worst-case passives, and fast_hot pairs ff transistors with 105 C, 3.6 V and best-case passives. The crossings below pair the ends of the ranges the other way round. Each block's shortest bench runs once at each crossing, outside CI and without mismatch, before the corners count as closed. Where a block stopped working or missed a row, it was mended and the case was kept as a row, or it is listed in the pending list.

## Crossings

Where a crossing leaves the passives or VDDD open, they are typical and 1.2 V.

| crossing | MOS | passives (res, cap, hbt) | VDD (V) | temperature (C) | VDDD (V) | benches |
|---|---|---|---|---|---|---|
| slow_hot | ss | typical | 3.0 | 105 | 1.2 | all eight |
| fast_hot_low_supply | ff | typical | 3.0 | 105 | 1.08 | all eight |
| fast_cold | ff | typical | 3.6 | -40 | 1.2 | all eight |
| sf_typical | sf | typical | 3.3 | 27 | 1.2 | all eight |
| fs_typical | fs | typical | 3.3 | 27 | 1.2 | all eight |
| slow_cold_bcs | ss | bcs | 3.0 | -40 | 1.2 | all eight |
| fast_hot_wcs | ff | wcs | 3.6 | 105 | 1.2 | all eight |
| shifter_limit | ss | typical | 3.6 | -40 | 1.08 | level_up |

The eight benches are ota_open_loop, ota_loop, comparator, bias_startup, level_up, ladder, settle and one conversion of -403.125 mV (ideal code 191).

## Running

`make crossings` builds the controller and the core layout and then runs `tools/crossings.py`. The script writes `build/crossings/tracyc.toml`, which is the project's sign-off configuration with the crossings added as corners. In that copy the core's layout points to a copy of `build/gds/core.gds` in `build/crossings/layouts/`, so every run simulates the same drawn core even if the core is redrawn during the runs. The SHA-256 of that copy is written to `build/crossings/layouts.txt`. Each bench then runs at each crossing with

    signoff sim build/crossings/tracyc.toml BENCH --corner CROSSING -j 1 --samples 0 --out build/crossings/runs/CROSSING/BENCH

and the conversion adds `--at vin_mv=-403.125`. The script runs three at a time, or as many as `--jobs` gives, and starts the conversions last. `--samples 0` leaves out the comparator's sampled row, so the comparator runs once without mismatch. What each run printed is in `build/crossings/logs/CROSSING.BENCH.log`. The script collects the bench figures from each run's ngspice log into `build/crossings/figures.csv`, and the figures, the source and every row that signoff judged short of its limit into `build/crossings/summary.md`. `make crossings` exits non-zero when a run printed no figure or signoff judged a row short of its limit, rows already in the pending list aside, and when a log is missing or unreadable. `python3 tools/crossings.py collect` collects again without running anything.

The figures below come from `tools/crossings.py run --jobs 8` on the core layout with SHA-256 60813c3efd70f0853ea2d7bece2d04abad0c4dd24427ff49a3e67aef176802bf. The convert bench and the comparator changed while it ran, so the conversions, the comparator and the settling runs were repeated with the same commands once both had their present form; the other benches hold neither. `python3 tools/crossings.py collect` then read every log. When the convert bench's truncation tolerance rose from 7 to 50, `make crossings` ran every bench again on the same layout file; the conversion columns below come from that run, which gave code 191 at every crossing again and moved no power by more than 0.1 uW; its other figures were not compared.

## Limits for comparison

| figure | limit | kind |
|---|---|---|
| ota_open_loop gain_db | at least 75 dB | row ota_dc_gain |
| ota_loop pm_deg | at least 60 deg | row ota_phase_margin |
| ota_loop cm_pm_deg | at least 60 deg | row cmfb_phase_margin |
| settle error_mv | at most 1 mV | row residue_settling |
| bias_startup time_us | at most 20 us | row bias_startup |
| convert error_lsb | at most 2 LSB (1 LSB at tt) | rows dc_error and dc_error_typical |
| convert power_uw | at most 70 uW | row power, which holds at tt only |
| comparator offset_mv | sigma at most 2 mV over 30 samples | row comparator_offset_sigma, which a run without mismatch does not judge |
| comparator cin_ff | at most 700 fF | design target |
| comparator decision_ns | at most 100 ns for 0.3 mV | design target |
| level_up delay_ns | at most 50 ns | design target |
| OTA crossing frequency | at least 2.5 MHz, margin at least 65 deg | design target (design review, findings on the plan, row 4) |

The ladder bench has no row. Its width error of code 255 is taken out by the trim, whose eight codes span about 1.7 LSB.

## Figures

The ladder, settle and convert benches simulate the extracted core (capacitance only) with every other block as a schematic. All other benches simulate schematics alone. Every figure below comes from the run described under Running, with the command given there for the crossing and bench of its row.

### OTA (schematic)

| crossing | gain_db | pm_deg | cm_pm_deg | crossing frequency (MHz) |
|---|---|---|---|---|
| slow_hot | 105.5 | 77.2 | 95.6 | 2.36 |
| fast_hot_low_supply | 105.1 | 80.0 | 96.2 | 2.79 |
| fast_cold | 108.6 | 69.5 | 93.9 | 5.77 |
| sf_typical | 107.2 | 77.4 | 94.8 | 3.81 |
| fs_typical | 107.4 | 77.0 | 94.8 | 3.52 |
| slow_cold_bcs | 108.9 | 68.0 | 94.7 | 4.09 |
| fast_hot_wcs | 105.2 | 83.5 | 95.5 | 3.00 |

The crossing frequency is the ota_loop bench's information line, not a figure. At slow_hot it is below the 2.5 MHz design target, as it was before the Miller network changed (2.44 MHz). The settling at the same crossing is 0.04 mV against the 1 mV row.

### Comparator and bias (schematic)

| crossing | offset_mv | cin_ff | decision_ns | bias_startup time_us (fast ramp, slow ramp) |
|---|---|---|---|---|
| slow_hot | 0.001 | 648 | 82 | 1.88, 0 |
| fast_hot_low_supply | 0.001 | 694 | 71 | 1.82, 0 |
| fast_cold | 0.001 | 692 | 35 | 2.10, 0 |
| sf_typical | 0.001 | 676 | 50 | 1.92, 0 |
| fs_typical | 0.001 | 653 | 53 | 1.95, 0 |
| slow_cold_bcs | 0.001 | 637 | 62 | 1.82, 0 |
| fast_hot_wcs | 0.001 | 694 | 51 | 2.14, 0 |

Without mismatch the comparator's offset is the midpoint of its 10 uV search bracket. On the slow ramp the bias has started before VDD passes 90 %, so the bench reads 0 us.

### Level shifter (schematic)

| crossing | delay_ns | charge_pc |
|---|---|---|
| slow_hot | 3.39 | 0.51 |
| fast_hot_low_supply | 2.95 | 0.60 |
| fast_cold | 1.80 | 0.71 |
| sf_typical | 2.46 | 0.61 |
| fs_typical | 2.43 | 0.60 |
| slow_cold_bcs | 2.41 | 0.48 |
| fast_hot_wcs | 2.55 | 0.76 |
| shifter_limit | 3.14 | 0.70 |

### Core and conversion (extracted core)

| crossing | ladder gain | ladder step_v | width error at trim 4 (LSB) | best width error (LSB) | settle error_mv (residue near zero, near full scale) | code | error_lsb | power_uw |
|---|---|---|---|---|---|---|---|---|
| slow_hot | 7.9907 | 1.5997 | +0.13 | 0.13 | 0.031, 0.037 | 191 | 0 | 48.3 |
| fast_hot_low_supply | 7.9907 | 1.5997 | +0.24 | 0.11 | 0.006, 0.014 | 191 | 0 | 54.6 |
| fast_cold | 7.9907 | 1.5997 | +0.26 | 0.10 | 0.000, 0.000 | 191 | 0 | 42.3 |
| sf_typical | 7.9907 | 1.5997 | +0.26 | 0.10 | 0.000, 0.003 | 191 | 0 | 47.3 |
| fs_typical | 7.9907 | 1.5997 | +0.26 | 0.10 | 0.006, 0.007 | 191 | 0 | 43.8 |
| slow_cold_bcs | 7.9897 | 1.5996 | +0.39 | 0.10 | 0.005, 0.008 | 191 | 0 | 29.9 |
| fast_hot_wcs | 7.9915 | 1.5997 | -0.06 | 0.06 | 0.006, 0.036 | 191 | 0 | 65.3 |

The width errors of the ladder are before trim, at the mid trim code 4. Each conversion is trimmed first, as in CI: the procedure picked code 3 at five crossings, code 2 at slow_cold_bcs and code 4 at fast_hot_wcs, and every conversion gave the ideal code 191.

## Failures

**The CMFB settling test failed in both OTA benches.** ota_open_loop printed no figure at ff, 105 C and 3.0 V with bcs or wcs passives, where the first-stage tail-gate offset moved 0.9 mV and 0.6 mV between the averages at 52 us and 56 us, and ota_loop printed none at slow_hot. A 400 us run showed that the CMFB settles within 20 us and that the averages over one clock period then wander within a band of 2.6 mV with no trend. A millivolt on the sense capacitors is about 40 aC, far below ngspice's default charge tolerance of 10 fC, so the integration let their charge drift. With `chgtol=1e-18` the band shrank to 30 uV. At fast_hot_low_supply, where the test passed with either tolerance, the gain was the same with both. The test was at fault, not the CMFB. Both benches now set `chgtol=1e-18`, and the case is kept as the rows ota_dc_gain_range_ends and ota_phase_margin_range_ends, which run both benches at slow_cold and fast_hot with the temperature at -40 C and 105 C and the supply at 3.0 V and 3.6 V.

**The phase margin was 59.97 deg at slow_cold_bcs.** The input pair works in weak inversion, so its gm rises at -40 C, and the bcs passives make the Miller capacitor and the nulling resistor 10 % smaller. The crossing rose to 4.05 MHz while the compensation zero moved up. The nulling resistor went from 130 um to 150 um of rppd (67 to 77 kOhm) and each Miller capacitor from 20.5 um to 22 um square (0.64 to 0.73 pF). Over the three CI corners, the seven crossings and four more cold corners with bcs passives, the worst margin is now 68.0 deg (at slow_cold_bcs) and the slowest crossing 2.36 MHz. The DC gain did not move, and a conversion at tt gave the same code with phase-1 strobe voltages within 0.04 mV. Runs of the settle bench at slow_cold on the same core read 0.023 mV with the earlier network and 0.077 mV with the present one, against the 1 mV row. The row ota_phase_margin_range_ends keeps ff with bcs passives at -40 C. ss with bcs passives has no CI corner, so that case is listed in the pending list.

**The conversion at fast_hot_wcs stopped with "timestep too small".** Before the convert bench let its time step grow to 50 ns between edges, ngspice's gear integration stalled at 33.01 us on the bit_high1 control line, just as the controller drove it. It stalled there with two versions of the core. A copy of that deck with the trapezoidal method passed the point and converted to code 191. The present bench converts at this crossing with either Miller network and gives code 191 with both. The stall depends on the sequence of time steps and its cause is not traced, so the case is listed in the pending list.

**The first run mixed two drawn cores.** The core was redrawn while the crossings ran, and the ladder and settle runs of the first three crossings simulated the earlier layout. Their width errors at trim 4 read +2.6 LSB against -0.01 to +0.50 LSB for the rest. The script now copies the layout before the first run and records its SHA-256.
