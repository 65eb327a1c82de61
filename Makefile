# cumulus-rectifier build

CELLS := pmos_pair nmos_switch cg_comparator rearm_sense delay_cell sr_latch gate_driver interlock bias_mirror bandgap vout_limiter
NETLIST_DIR := build/xschem
LAYOUT := build/layout/channel.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/cumulus.toml $(filter-out signoff/cumulus.toml %.limits.toml,$(wildcard signoff/*.toml))

# post-processing scripts of the benches call python3 from the environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist layout picture straps venv pytest signoff test rectify model review bandgap-noise sweep plots schematics clean

all: netlist layout

netlist: $(CELLS:%=$(NETLIST_DIR)/%.spice)

# xschem exits 1 with no netlist when HOME has no .xschem folder
$(NETLIST_DIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(NETLIST_DIR) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

layout: $(LAYOUT)

# the layout script reads the devices from the channel's netlists
$(LAYOUT): layout/channel.py spice/channel.sp $(CELLS:%=$(NETLIST_DIR)/%.spice)
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/channel.py -rd out=$@

# the channel's picture in doc/, committed with this generator
picture: $(LAYOUT)
	$(KLAYOUT) -r layout/picture.py -rd gds=$(LAYOUT) -rd png=doc/channel_layout.png

# strap and via resistance of the switch path, which extraction leaves out
straps: $(LAYOUT)
	OPENBLAS_NUM_THREADS=1 $(KLAYOUT) -r layout/straps.py -rd gds=$(LAYOUT)

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pillow pytest

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every configuration runs, and the target fails if any of them failed
signoff: netlist layout $(PYTHON)
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

test: netlist pytest signoff

rectify: netlist layout $(PYTHON)
	signoff sim signoff/cumulus.toml steady --corner typical --samples 0

# block simulations, the model and one steady run, at typical
model: netlist layout $(PYTHON)
	signoff sim signoff/cumulus.toml model --corner typical

# start-up cases of the design review, outside CI
review: netlist $(PYTHON)
	signoff sim benches/review/review.toml latched dip --out build/signoff/review

# the bandgap's output noise and its poly resistors' share, at typical
bandgap-noise: netlist $(PYTHON)
	signoff sim signoff/cumulus.toml bandgap_noise --corner typical --out build/bandgap_noise

# Characterisation outside CI: the model over the whole grid and transistor
# points on the extracted channel, into committed CSV files in doc/sweeps/.
# signoff sim exits 1 when a point misses a row, which a sweep expects, so only
# a higher status stops it; cumulus.points then fails a folder short of its runs.
SWEEP := build/sweep
JOBS ?= 2
SIM := signoff sim -j $(JOBS) --samples 0
MISSES_ALLOWED := ; test $$? -le 1
CORNERS := typical,slow_cold,fast_hot
LOADS_3V3 := 1000,1500,2000,3000,5000,10000
LOADS_2V2 := 1000,2000,3000,5000,10000
CODES := 0,1,2,3,4,5,6,7
TEMPERATURES := -20,85
LOADS_2V75 := 1000,2000,5000
LOADS_TEMPERATURE := 1000,2000,5000
comma := ,
count = $(words $(subst $(comma), ,$(1)))

sweep: netlist layout $(PYTHON)
	rm -rf $(SWEEP)
	$(SIM) signoff/cumulus.toml model --corner $(CORNERS) --out $(SWEEP)/blocks
	$(SIM) signoff/cumulus.toml model --corner typical --at temp=$(TEMPERATURES) --out $(SWEEP)/blocks_temperature
	$(SIM) signoff/cumulus.toml steady --corner $(CORNERS) --at vdd=3.3 --at rload=$(LOADS_3V3) --out $(SWEEP)/steady_3v3 $(MISSES_ALLOWED)
	$(SIM) signoff/cumulus.toml steady --corner $(CORNERS) --at vdd=2.2 --at rload=$(LOADS_2V2) --out $(SWEEP)/steady_2v2 $(MISSES_ALLOWED)
	$(SIM) signoff/cumulus.toml steady --corner typical --at vdd=2.75 --at rload=$(LOADS_2V75) --out $(SWEEP)/steady_2v75 $(MISSES_ALLOWED)
	$(SIM) signoff/cumulus.toml steady --corner typical --at temp=$(TEMPERATURES) --at vdd=2.2,3.3 --at rload=$(LOADS_TEMPERATURE) --out $(SWEEP)/steady_temperature $(MISSES_ALLOWED)
	$(SIM) signoff/crossings.toml steady --corner slow_hot,fast_cold --at vdd=3.3 --at rload=$(LOADS_3V3) --out $(SWEEP)/steady_crossings $(MISSES_ALLOWED)
	$(SIM) signoff/channel.toml channel --corner typical,slow_cold --at code=$(CODES) --out $(SWEEP)/code $(MISSES_ALLOWED)
	$(SIM) signoff/cumulus.toml startup --corner typical --out $(SWEEP)/startup
	$(PYTHON) -m cumulus.points $(SWEEP)/steady_3v3 $(SWEEP)/steady_2v2 $(SWEEP)/steady_2v75 $(SWEEP)/steady_temperature $(SWEEP)/steady_crossings \
		--expect $$(( 3*$(call count,$(LOADS_3V3)) + 3*$(call count,$(LOADS_2V2)) + $(call count,$(LOADS_2V75)) \
			+ 4*$(call count,$(LOADS_TEMPERATURE)) + 2*$(call count,$(LOADS_3V3)) )) \
		--rerun-step 0.2 --out doc/sweeps/transistor.csv
	$(PYTHON) -m cumulus.points $(SWEEP)/code --bench channel --expect $$(( 2*$(call count,$(CODES)) )) --out doc/sweeps/code.csv
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m cumulus.sweep --jobs $(JOBS) \
		$(foreach corner,$(subst $(comma), ,$(CORNERS)),--blocks $(corner)=$(SWEEP)/blocks/spec/model/$(corner)/blocks.json) \
		$(foreach temp,$(subst $(comma), ,$(TEMPERATURES)),--blocks typical=$(SWEEP)/blocks_temperature/spec/model/typical_temp_$(temp).0/blocks.json) \
		--out doc/sweeps/model.csv

# the datasheet's curves, from the CSV files and the sweep's own records
STARTUP_RECORD = $(wildcard $(SWEEP)/startup/spec/startup/*/startup.dat)

plots: $(PYTHON)
	@test $(words $(STARTUP_RECORD)) -eq 1 || { echo "plots: make sweep leaves one start-up record, found $(words $(STARTUP_RECORD))"; exit 1; }
	$(PYTHON) -m cumulus.plots --model doc/sweeps/model.csv --transistor doc/sweeps/transistor.csv \
		--steady $(SWEEP)/steady_3v3/spec/steady/typical_rload_1000.0_vdd_3.3/steady.dat \
		--startup $(STARTUP_RECORD) --out doc/plots

# leaf schematics as pictures, through Debian's librsvg2-bin and pngquant
schematics:
	@for tool in rsvg-convert pngquant; do command -v $$tool >/dev/null || { echo "schematics: $$tool is not installed"; exit 1; }; done
	@mkdir -p $(HOME)/.xschem
	sh doc/schematics.sh doc/schematics

clean:
	rm -rf build
