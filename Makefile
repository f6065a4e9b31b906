PYTHON ?= python3
export PDK ?= ihp-sg13g2
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
KLAYOUT_TECH = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all deps gmid rtl gds core-png rules convert pytest signoff test plots

all: deps gmid rtl gds

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

RTL = rtl/tracyc_digital.sv rtl/tracyc_reset_sync.sv rtl/tracyc_ctrl.sv rtl/tracyc_schedule.sv rtl/tracyc_ladder_code.sv

build/rtl/tracyc_cosim.vvp: rtl/tracyc_cosim.sv $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/tracyc_cosim.sv $(RTL)

rtl: build/rtl/tracyc_cosim.vvp

# core layout: kit PCells for each device of the schematic, then the gdstk placement
build/gds/pcells.stamp: layout/pcells.py cells/core.spice cells/tg.spice
	rm -rf build/gds/pcells
	$(KLAYOUT_TECH) klayout -zz -r layout/pcells.py
	touch $@

build/gds/core.gds: layout/core.py build/gds/pcells.stamp
	$(PYTHON) layout/core.py

gds: build/gds/core.gds

doc/core_layout.png: layout/core_png.py build/gds/core.gds
	$(KLAYOUT_PYTHON) layout/core_png.py

core-png: doc/core_layout.png

# the datasheet's plots, from the tt runs that signoff run leaves in build/
RUN = build/signoff/tracyc/spec

doc/linearity.png: tools/plots.py $(RUN)/linearity/tt/linearity_table.txt
	$(PYTHON) tools/plots.py linearity $(RUN)/linearity/tt/linearity_table.txt $@

doc/spectrum.png: tools/plots.py $(RUN)/spectrum/tt/spectrum_table.txt
	$(PYTHON) tools/plots.py spectrum $(RUN)/spectrum/tt/spectrum_table.txt $@

doc/settling.png: tools/plots.py $(RUN)/settle/tt/settle_wave.txt
	$(PYTHON) tools/plots.py settling $(RUN)/settle/tt/settle_wave.txt $@

plots: doc/linearity.png doc/spectrum.png doc/settling.png doc/core_layout.png

# own measurement of LU.b and the wide-line spacing rules on the drawn core
rules: gds
	$(PYTHON) layout/rules.py build/gds/core.gds

# one conversion of a default input at the typical corner
VIN_MV ?= 3.125
convert: rtl
	signoff sim signoff/tracyc.toml convert --corner tt --at vin_mv=$(VIN_MV)

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# lower edges of codes 127, 128, 255, 256, 383 and 384 on transistors beside the model's, outside CI
.PHONY: edges
edges: rtl gds
	$(PYTHON) tools/edges.py --out build/edges --table build/edges/edges.md

# The model's residue terms for a mismatch sample against the transfer bench run on that sample, on
# three samples at tt, outside CI. The configuration holds a row with samples, so it is written into
# build/, not signoff/, whose every configuration CI runs.
.PHONY: split
build/split/split.toml: signoff/tracyc.toml
	mkdir -p build/split
	printf '%s\n' 'include = "signoff/tracyc.toml"' 'name = "split"' '' \
	  '[[bench]]' 'name = "split"' 'command = "python3 model/run_model.py split"' \
	  'cell = ["core", "ota", "comparator", "bias", "vcm"]' 'minutes = 10' '' \
	  '[[spec]]' 'name = "transfer_split"' 'figure = "split.split_lsb"' 'max = 0.02' 'unit = "LSB"' \
	  'samples = 3' 'corners = ["tt"]' \
	  'reason = "a check of the model'"'"'s split on a few samples, outside CI"' \
	  'about = "residue terms of a mismatch sample, the model'"'"'s split against the transfer bench on the sample, referred to the input"' > $@

split: rtl gds build/split/split.toml
	signoff sim build/split/split.toml split --corner tt --samples 3 --out build/split/run

.PHONY: crossings
crossings: rtl gds
	$(PYTHON) tools/crossings.py run --out build/crossings

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q -n 8 tests

signoff: all
	signoff run signoff/core.toml
	signoff run signoff/ota_corners.toml
	signoff run signoff/tracyc.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: all pytest rules signoff
