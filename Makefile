# spike_channel

PYTHON ?= python3
CONFIG := signoff/spike_channel.toml
GDS := build/layout/preamp.gds
CORNER ?= tt

.PHONY: all function test signoff sim cases nodesets crossings trim-check lock clean model-records datasheet

all: function

# Channel detecting five spikes at one corner, on the drawn preamplifier
function: $(GDS)
	signoff sim $(CONFIG) function --corner $(CORNER)

# Tests of the project's own measurement code
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off, every corner and sample
signoff: $(GDS)
	signoff run $(CONFIG)

# One bench at one corner, e.g. make sim BENCH=detect CORNER=ff_hot
sim: $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Regenerate the benches' nodesets from settled operating points at every corner and crossing, and the
# SoC bench's copy for instance xsoc.xchannel, and those of the dda and comparator block benches.
# For an SoC's own instance, e.g.
# make nodesets INSTANCE=xtop.xafe.xch0 PINS="iref=afe_iref inp=el0 inn=elref" OUT=ch0.nodesets
# and AT=ss,3.15,-20,wcs to settle at one corner (process,vdd,temp,passives) as plain numbers.
INSTANCE ?=
PINS ?=
OUT ?=
AT ?=
SCHEMATIC ?=
TCODE ?= 8
CCODE ?= 8

nodesets:
ifeq ($(INSTANCE),)
	$(PYTHON) tools/make_nodesets.py
	$(PYTHON) tools/make_nodesets.py --instance xsoc.xchannel --pin iref=iref --out benches/nodesets/soc.spice
	$(PYTHON) tools/make_nodesets.py --bench dda
	$(PYTHON) tools/make_nodesets.py --bench comparator
else
	$(PYTHON) tools/make_nodesets.py --instance $(INSTANCE) $(addprefix --pin ,$(PINS)) \
		$(if $(AT),--corner $(AT)) $(if $(SCHEMATIC),--schematic) --tcode $(TCODE) --ccode $(CCODE) --out $(OUT)
endif

# Trim check, outside CI: the trim search and the detect record at the code that it gives, on the
# samples with the highest and the lowest trip of 40 and on the nominal part, at tt, ss_cold and ff_hot
SEEDS ?= 20
JOBS ?= 4

trim-check: $(GDS)
	$(PYTHON) tools/trim_check.py --seeds $(SEEDS) --jobs $(JOBS)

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
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON_EXE) layout/preamp.py $(GDS)

# Draw it again whenever its script or its schematic changes
$(GDS): layout/preamp.py cells/preamp.spice
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON_EXE) layout/preamp.py $(GDS)

layout-png: layout
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/preamp_layout.png

# Model records too long for transistors, at one corner, e.g. make model-records CORNER=ss_cold
# The model bench runs in its own folder for the corner, emptied first, so that no older parameters are read.
MODEL_SIM = build/model/$(CORNER).sim

# Its channel netlist takes the extracted preamplifier, so the layout comes first.
model-records: $(GDS)
	rm -rf $(MODEL_SIM) build/model/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_SIM)
	$(PYTHON) model/records.py --params $(MODEL_SIM)/spec/model/$(CORNER)/spike_channel.params --out build/model/$(CORNER)

# Datasheet curves and tables from a whole sign-off run and the model's records, e.g.
# make datasheet RUN_NAME="signoff run on commit abc1234, 2026-12-24" RECORDS_NAME="make model-records on commit abc1234"
# RUN is the run's folder; the records are read from build/model.
VENV := build/venv
RUN ?= build/signoff/spike_channel

datasheet:
	test -n "$(RUN_NAME)" -a -n "$(RECORDS_NAME)" || { echo "datasheet: name the runs with RUN_NAME and RECORDS_NAME" >&2; exit 2; }
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(VENV)/bin/python -m pip install --quiet matplotlib
	$(VENV)/bin/python tools/datasheet.py --run $(RUN) --model build/model --out doc/plots \
		--run-name "$(RUN_NAME)" --records-name "$(RECORDS_NAME)"

lock:
	signoff lock

clean:
	rm -rf build spec
