# asclowpass: tables, tests, sign-off and single-bench runs

PYTHON ?= python3
CONFIG := signoff/asclowpass.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= lowpass
CORNER ?= tt
BLOCK_BENCHES := bias trimleak ota cmfb cmstep buffer
export SPICE_USERINIT_DIR := $(CURDIR)/tools/ngspice

.PHONY: all requirements tables gmid test layout layout-png kit-drc kit-lvs signoff check sim review crossings demo noise-split clean sweeps long-records datasheet results

all: tables

# gm/ID tables rebuilt from the kit's models; signoff compares them with tools/gmid
tables:
	$(PYTHON) tools/gmid.py build/gmid

# renew the committed tables
gmid:
	$(PYTHON) tools/gmid.py tools/gmid

test:
	$(PYTHON) -m pytest -q tests

# OTA layout, and its picture for the notes
layout:
	$(PYTHON) tools/layout/ota.py build/layout/ota.gds

layout-png: layout
	$(PYTHON) tools/layout/render.py build/layout/ota.gds doc/ota_layout.png

# the kit's own KLayout decks on the OTA, one thread, without the fill density that a block
# lacks by nature; its LVS deck reads M lines only
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
PYTHON_EXE ?= $(PYTHON)

kit-drc: layout
	$(PYTHON_EXE) $(KIT_KLAYOUT)/drc/run_drc.py --path=build/layout/ota.gds --topcell=ota --mp=1 \
	  --antenna --no_density --run_dir=build/kit_drc

kit-lvs: layout
	mkdir -p build/kit_lvs
	sed -E '/sg13_(lv|hv)_(n|p)mos/ s/^[xX]/M/' ip/ota.spice > build/kit_lvs/ota_m.spice
	$(PYTHON_EXE) $(KIT_KLAYOUT)/lvs/run_lvs.py --layout=build/layout/ota.gds --netlist=build/kit_lvs/ota_m.spice \
	  --topcell=ota --run_dir=build/kit_lvs

signoff: tables layout
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# tools and Python packages; a missing kit, ngspice or signoff stops here
requirements:
	@PYTHON=$(PYTHON) tools/requirements.sh

check: requirements
	$(MAKE) test signoff

# one bench at one corner: make sim BENCH=trim CORNER=ss
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches of the design review at every corner
review:
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss ff; do \
	  signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done

# block benches and the filter's main benches at the crossings, outside CI
crossings: layout
	$(PYTHON) tools/crossings.py build/crossings

# the filter alone at typical, frequency response as a PNG
demo: requirements
	$(PYTHON) tools/demo.py build/demo

clean:
	rm -rf build spec

noise-split:
	signoff sim $(CONFIG) noise --corner tt --schematic
	$(PYTHON) tools/noise_split.py build/signoff/asclowpass.sim.noise/spec/noise/tt/noise_split.txt

# f_-3dB over code and temperature, responses and start-up at the corners, for the datasheet
sweeps: layout
	$(PYTHON) tools/sweeps.py build/sweeps

# mismatch THD histograms, the long output spectrum and the dynamic range, from the model
long-records: layout
	$(PYTHON) tools/long_records.py build/long

# every plot and generated table of the datasheet
datasheet: layout-png sweeps long-records

# result tables of the datasheet and the README from the last whole sign-off run in build/signoff
results:
	$(PYTHON) tools/results.py --run "$(RUN)"
