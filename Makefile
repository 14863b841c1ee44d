# spike_channel

PYTHON ?= python3
CONFIG := signoff/spike_channel.toml
CORNER ?= tt

.PHONY: all function test signoff sim cases nodesets crossings lock clean model-records datasheet

all: function

# Channel detecting five spikes at one corner
function:
	signoff sim $(CONFIG) function --corner $(CORNER)

# Tests of the project's own measurement code
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off, every corner and sample
signoff:
	signoff run $(CONFIG)

# One bench at one corner, e.g. make sim BENCH=detect CORNER=ff_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Regenerate the benches' nodesets from a settled operating point at tt
nodesets:
	$(PYTHON) tools/make_nodesets.py

# Each block's shortest bench and the function bench at the crossings of the corners
crossings:
	tools/crossings.sh

# Regenerate the counter's synthetic records
cases:
	$(PYTHON) tests/cases/make_cases.py

# Preamplifier layout and its picture
.PHONY: layout layout-png
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON_EXE) layout/preamp.py build/layout/preamp.gds

layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/layout/preamp.gds doc/preamp_layout.png

# Model records too long for transistors, at one corner, e.g. make model-records CORNER=ss_cold
# The model bench runs in its own folder for the corner, emptied first, so that no older parameters are read.
MODEL_SIM = build/model/$(CORNER).sim

model-records:
	rm -rf $(MODEL_SIM) build/model/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_SIM)
	$(PYTHON) model/records.py --params $(MODEL_SIM)/spec/model/$(CORNER)/spike_channel.params --out build/model/$(CORNER)

# Datasheet curves from a whole sign-off run and the model's records
VENV := build/venv

datasheet:
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(VENV)/bin/python -m pip install --quiet matplotlib
	$(VENV)/bin/python tools/datasheet.py --run build/signoff/spike_channel --model build/model --out doc/plots

lock:
	signoff lock

clean:
	rm -rf build spec
