PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_DIR ?= xschem
BUILD_DIR ?= build

.PHONY: schematic draw netlist tables sizes rebuilt layout views design test signoff

CELLS := lpf_ota lpf_cmfb lpf
# the sizes files of a cell in a folder: lpf's transistors and its capacitors are written by two commands
sizes_of = $(if $(filter lpf,$(1)),$(2)/lpf.sizes.toml $(2)/lpf.caps.toml,$(2)/$(1).sizes.toml)

# only the device sizes of the drawn sheets are rewritten, in place
schematic:
	$(foreach cell,$(CELLS),$(PYTHON) -m gelric write --sizes $(call sizes_of,$(cell),design) \
	  --template $(XSCHEM_DIR)/$(cell).sch --folder $(XSCHEM_DIR) &&) true

# lpf's sheet and symbol are placed and wired by a script, then sized
draw:
	$(PYTHON) $(XSCHEM_DIR)/draw_lpf.py $(XSCHEM_DIR)
	$(PYTHON) -m gelric write --sizes $(call sizes_of,lpf,design) --template $(XSCHEM_DIR)/lpf.sch --folder $(XSCHEM_DIR)

netlist: $(CELLS:%=$(BUILD_DIR)/%.spice)

# xschem can exit 1 with no netlist where HOME has no .xschem; undo in memory lets runs overlap.
# xschem exits 0 on a missing symbol, so the netlist is checked before it replaces the old one.
# The cells that lpf holds are netlisted on their own, so only the cell's own subcircuit is kept.
$(BUILD_DIR)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym
	mkdir -p $(BUILD_DIR) "$$HOME/.xschem"
	PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath $(XSCHEM_DIR))' \
	  -o $(BUILD_DIR) -N $*.spice.tmp $(XSCHEM_DIR)/$*.sch
	! grep -E 'IS MISSING|^\.(include|lib|end)( |$$)' $@.tmp
	awk -v cell=$* '/^\.subckt /{keep = ($$2 == cell)} keep {print} /^\.ends/{keep = 0}' $@.tmp > $@.own
	grep -q '^\.subckt $* ' $@.own
	grep -q '^\.ends' $@.own
	rm $@.tmp
	mv $@.own $@

$(BUILD_DIR)/lpf.spice: $(XSCHEM_DIR)/lpf_ota.sym $(XSCHEM_DIR)/lpf_cmfb.sym

tables: $(BUILD_DIR)/tables/sg13_hv_nmos.tt.npz

$(BUILD_DIR)/tables/sg13_hv_nmos.tt.npz: gelric/tables.py gelric/spice.py signoff/lpf.limits.toml
	$(PYTHON) -m gelric tables --folder $(BUILD_DIR)/tables

# the committed sizes and sheet are what gelric writes from design/lpf.toml and the tables
sizes: tables
	$(PYTHON) -m gelric size
	$(PYTHON) -m gelric caps

rebuilt: tables
	$(PYTHON) -m gelric size --out $(BUILD_DIR)/design/lpf_ota.sizes.toml \
	  --cmfb-out $(BUILD_DIR)/design/lpf_cmfb.sizes.toml --lpf-out $(BUILD_DIR)/design/lpf.sizes.toml
	# the OTA's committed sizes, which the rebuilt check holds to the ones written just above
	$(PYTHON) -m gelric caps --out $(BUILD_DIR)/design/lpf.caps.toml
	$(foreach cell,$(CELLS),$(PYTHON) -m gelric write --sizes $(call sizes_of,$(cell),$(BUILD_DIR)/design) \
	  --template $(XSCHEM_DIR)/$(cell).sch --folder $(BUILD_DIR)/xschem &&) true

layout:
	$(MAKE) -f layout/Makefile

views: netlist layout rebuilt

design: tables netlist
	$(PYTHON) -m gelric size --out $(BUILD_DIR)/design/lpf_ota.sizes.toml \
	  --cmfb-out $(BUILD_DIR)/design/lpf_cmfb.sizes.toml --lpf-out $(BUILD_DIR)/design/lpf.sizes.toml
	$(PYTHON) -m gelric caps --ota-sizes $(BUILD_DIR)/design/lpf_ota.sizes.toml \
	  --out $(BUILD_DIR)/design/lpf.caps.toml
	$(PYTHON) -m gelric run ota_ac
	$(PYTHON) -m gelric run settle
	$(PYTHON) -m gelric run startup
	$(PYTHON) -m gelric run hold
	$(PYTHON) -m gelric run supply
	$(PYTHON) -m gelric run fbgain
	$(PYTHON) -m gelric run powerdown
	$(PYTHON) -m gelric run step --corner tt

test: netlist tables
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/lpf.toml
