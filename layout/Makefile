# works as make -C layout and as make -f layout/Makefile from the root
HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT ?= $(abspath $(HERE)/..)
BUILD ?= $(ROOT)/build
SIZES ?= $(ROOT)/design/lpf_ota.sizes.toml
SIZES_CMFB ?= $(ROOT)/design/lpf_cmfb.sizes.toml
PDK_ROOT ?= /opt/pdk
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all drc drc_cmfb exits clean

all: $(BUILD)/lpf_ota.gds $(BUILD)/lpf_cmfb.gds

# magic carries on after a script error, so the log is read for it
$(BUILD)/lpf_ota.gds: $(HERE)/lpf_ota.tcl $(HERE)/lib.tcl $(SIZES)
	mkdir -p $(BUILD)
	rm -f $@ $(BUILD)/lpf_ota.mag
	cd $(BUILD) && SIZES=$(SIZES) BUILD=$(BUILD) $(MAGIC) $(HERE)/lpf_ota.tcl \
		< /dev/null > $(BUILD)/lpf_ota.magic.log 2>&1
	! grep -B2 -A2 "Error" $(BUILD)/lpf_ota.magic.log
	test -s $@

$(BUILD)/lpf_cmfb.gds: $(HERE)/lpf_cmfb.tcl $(HERE)/lib.tcl $(SIZES_CMFB)
	mkdir -p $(BUILD)
	rm -f $@ $(BUILD)/lpf_cmfb.mag
	cd $(BUILD) && SIZES=$(SIZES_CMFB) BUILD=$(BUILD) $(MAGIC) $(HERE)/lpf_cmfb.tcl \
		< /dev/null > $(BUILD)/lpf_cmfb.magic.log 2>&1
	! grep -B2 -A2 "Error" $(BUILD)/lpf_cmfb.magic.log
	test -s $@

# trial views with mirrored exits on the inputs, for the balance the filter will see
exits: $(BUILD)/lpf_ota_exits_m2.gds $(BUILD)/lpf_ota_exits_m4.gds

$(BUILD)/lpf_ota_exits_%.gds: $(HERE)/lpf_ota_exits.tcl $(HERE)/lib.tcl $(BUILD)/lpf_ota.gds
	rm -f $@
	cd $(BUILD) && EXITS=$* BUILD=$(BUILD) $(MAGIC) $(HERE)/lpf_ota_exits.tcl \
		< /dev/null > $(BUILD)/lpf_ota_exits_$*.magic.log 2>&1
	! grep -B2 -A2 "Error" $(BUILD)/lpf_ota_exits_$*.magic.log
	test -s $@

# magic's own rules, a quick check before the kit's deck
drc: $(HERE)/lpf_ota.tcl $(HERE)/lib.tcl $(SIZES)
	mkdir -p $(BUILD)
	cd $(BUILD) && SIZES=$(SIZES) BUILD=$(BUILD) MAGIC_DRC=1 $(MAGIC) $(HERE)/lpf_ota.tcl \
		< /dev/null > $(BUILD)/lpf_ota.magic.log 2>&1
	grep -A20 "magic drc:" $(BUILD)/lpf_ota.magic.log
	grep -q "magic drc: 0" $(BUILD)/lpf_ota.magic.log

drc_cmfb: $(HERE)/lpf_cmfb.tcl $(HERE)/lib.tcl $(SIZES_CMFB)
	mkdir -p $(BUILD)
	cd $(BUILD) && SIZES=$(SIZES_CMFB) BUILD=$(BUILD) MAGIC_DRC=1 $(MAGIC) $(HERE)/lpf_cmfb.tcl \
		< /dev/null > $(BUILD)/lpf_cmfb.magic.log 2>&1
	grep -A20 "magic drc:" $(BUILD)/lpf_cmfb.magic.log
	grep -q "magic drc: 0" $(BUILD)/lpf_cmfb.magic.log

clean:
	rm -f $(BUILD)/lpf_ota.gds $(BUILD)/lpf_ota.mag $(BUILD)/lpf_ota.magic.log $(BUILD)/lpf_ota_exits_*
	rm -f $(BUILD)/lpf_cmfb.gds $(BUILD)/lpf_cmfb.mag $(BUILD)/lpf_cmfb.magic.log
