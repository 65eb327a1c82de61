# cumulus-rectifier build

CELLS := pmos_pair nmos_switch cg_comparator rearm_sense delay_cell sr_latch gate_driver interlock bias_mirror
NETLIST_DIR := build/xschem
LAYOUT := build/layout/channel.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/cumulus.toml $(filter-out signoff/cumulus.toml %.limits.toml,$(wildcard signoff/*.toml))

# post-processing scripts of the benches call python3 from the environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist layout picture straps venv pytest signoff test rectify model review clean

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
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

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

clean:
	rm -rf build
