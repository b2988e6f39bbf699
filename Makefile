PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_DIR ?= xschem
BUILD_DIR ?= build

.PHONY: schematic netlist tables sizes rebuilt layout views design test signoff

CELLS := lpf_ota lpf_cmfb

# only the device sizes of the drawn sheets are rewritten, in place
schematic:
	for cell in $(CELLS); do \
	  $(PYTHON) -m gelric write --sizes design/$$cell.sizes.toml --template $(XSCHEM_DIR)/$$cell.sch \
	    --folder $(XSCHEM_DIR) || exit 1; \
	done

netlist: $(CELLS:%=$(BUILD_DIR)/%.spice)

# xschem can exit 1 with no netlist where HOME has no .xschem; undo in memory lets runs overlap.
# xschem exits 0 on a missing symbol, so the netlist is checked before it replaces the old one.
$(BUILD_DIR)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym
	mkdir -p $(BUILD_DIR) "$$HOME/.xschem"
	PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(BUILD_DIR) -N $*.spice.tmp $(XSCHEM_DIR)/$*.sch
	grep -q '^\.subckt $* ' $@.tmp
	! grep -E 'IS MISSING|^\.(include|lib|end)( |$$)' $@.tmp
	mv $@.tmp $@

tables: $(BUILD_DIR)/tables/sg13_hv_nmos.tt.npz

$(BUILD_DIR)/tables/sg13_hv_nmos.tt.npz: gelric/tables.py gelric/spice.py signoff/lpf.limits.toml
	$(PYTHON) -m gelric tables --folder $(BUILD_DIR)/tables

# the committed sizes and sheet are what gelric writes from design/lpf.toml and the tables
sizes: tables
	$(PYTHON) -m gelric size

rebuilt: tables
	$(PYTHON) -m gelric size --out $(BUILD_DIR)/design/lpf_ota.sizes.toml \
	  --cmfb-out $(BUILD_DIR)/design/lpf_cmfb.sizes.toml
	for cell in $(CELLS); do \
	  $(PYTHON) -m gelric write --sizes $(BUILD_DIR)/design/$$cell.sizes.toml --template $(XSCHEM_DIR)/$$cell.sch \
	    --folder $(BUILD_DIR)/xschem || exit 1; \
	done

layout:
	$(MAKE) -f layout/Makefile

views: netlist layout rebuilt

design: tables netlist
	$(PYTHON) -m gelric size --out $(BUILD_DIR)/design/lpf_ota.sizes.toml \
	  --cmfb-out $(BUILD_DIR)/design/lpf_cmfb.sizes.toml
	$(PYTHON) -m gelric run ota_ac
	$(PYTHON) -m gelric run settle
	$(PYTHON) -m gelric run startup
	$(PYTHON) -m gelric run hold

test: netlist tables
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/lpf.toml
