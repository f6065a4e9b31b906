# Code edges on transistors

`make edges` finds the lower edges of codes 127, 128, 255, 256, 383 and 384 in whole conversions on transistors, with the capacitor core extracted, at tt, slow_cold and fast_hot, each at the trim code that the trim procedure picks for that corner, beside the same edges of the model with the parameters of the same corner (`tools/edges.py`). Each search starts at the model's edge, steps 0.2 LSB away from it until the transistor edge is bracketed, and halves the bracket to 0.1 LSB, whose middle the table gives, so every transistor edge is known to 0.05 LSB. Each conversion serves the search by its code alone, whatever its other rows read there. Every conversion of a corner runs through `signoff sim signoff/tracyc.toml convert --corner CORNER --at vin_mv=LEVEL`, which trims the part and builds the model's parameters anew, so the model's edges come from the linearity bench of the same corner run the same way.

The table below is from one run of `make edges` on the design of this repository, 54 conversions on transistors in three rounds.

| corner | trim | code | transistors (mV) | model (mV) | difference (LSB) |
|---|---|---|---|---|---|
| tt | 2 | 127 | -805.034 | -805.972 | +0.150 |
| tt | 2 | 128 | -799.702 | -800.015 | +0.050 |
| tt | 2 | 255 | -5.513 | -5.825 | +0.050 |
| tt | 2 | 256 | -0.327 | -0.015 | -0.050 |
| tt | 2 | 383 | 794.487 | 794.175 | +0.050 |
| tt | 2 | 384 | 799.819 | 800.132 | -0.050 |
| slow_cold | 4 | 127 | -806.245 | -806.558 | +0.050 |
| slow_cold | 4 | 128 | -798.530 | -798.843 | +0.050 |
| slow_cold | 4 | 255 | -3.608 | -3.921 | +0.050 |
| slow_cold | 4 | 256 | 0.298 | -0.015 | +0.050 |
| slow_cold | 4 | 383 | 794.146 | 793.833 | +0.050 |
| slow_cold | 4 | 384 | 801.187 | 801.499 | -0.050 |
| fast_hot | 0 | 127 | -806.743 | -807.681 | +0.150 |
| fast_hot | 0 | 128 | -798.813 | -798.501 | -0.050 |
| fast_hot | 0 | 255 | -5.376 | -6.313 | +0.150 |
| fast_hot | 0 | 256 | -0.327 | -0.015 | -0.050 |
| fast_hot | 0 | 383 | 792.534 | 792.222 | +0.050 |
| fast_hot | 0 | 384 | 801.040 | 801.353 | -0.050 |

Fifteen of the eighteen edges lie within 0.1 LSB of the model's. Three lie between 0.1 and 0.2 LSB from it, each above the model's edge: code 127 at tt and at fast_hot, and code 255 at fast_hot. These are the lower edges of the codes below a phase-1 threshold, where the model's first residue and its phase-2 input decide the edge, and at fast_hot the trace row reads up to 0.105 LSB at the same reads (design notes, Converter and controller).
