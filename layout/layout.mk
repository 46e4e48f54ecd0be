# ------------------------------------------------------------------
# layout.mk  drawn blocks: Magic scripts to GDS, and their pictures
# ------------------------------------------------------------------

LAYOUT_CELLS := iref_ctat_pair iref_ctrl_ls iref_ota iref_out_mirror iref_ptat_core iref_startup
LAYOUT_DIR   := build/layout
RAW_DIR      := build/magic
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILT := $(wildcard $(LAYOUT_CELLS:%=layout/%.tcl))

.PHONY: layout extracted pictures antenna
layout: $(LAYOUT_BUILT:layout/%.tcl=$(LAYOUT_DIR)/%.gds)

# Magic's GDS lacks EXTBlock over rppd; finish_gds.tcl adds it
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/common.tcl layout/finish_gds.tcl meas/gds.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(RAW_DIR) $(LAYOUT_DIR); rm -f $(RAW_DIR)/$*.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(RAW_DIR)/$*.log 2>&1
	@test -s $(RAW_DIR)/$*.gds || { tail -n 20 $(RAW_DIR)/$*.log; echo "$<: Magic wrote no GDS" >&2; exit 1; }
	tclsh layout/finish_gds.tcl $(RAW_DIR)/$*.gds $@

# The copy of signoff's extraction that signoff/iref.toml simulates. signoff writes each npn13G2
# without the schematic's selft=0, and self-heating stalls the whole-circuit transients, so it is
# put back. The dummy npn13G2, all four terminals on VSS, are dropped as the LVS check drops them,
# because their unbiased inner nodes stop the power-up transient at ff and -40 C.
EXTRACTED_DIR := build/extracted
extracted: $(EXTRACTED_DIR)/iref_ptat_core.selft0.spice $(EXTRACTED_DIR)/iref_startup.selft0.spice

$(EXTRACTED_DIR)/%.selft0.spice: $(LAYOUT_DIR)/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	sed -E -e '/^X[^ ]+ ([^ ]+) \1 \1 \1 npn13g2( |$$)/d' \
	  -e 's/^(X[^ ]+ ([^ ]+ ){4}npn13g2( [^ ]+)*) *$$/\1 selft=0/' $(EXTRACTED_DIR)/$*.spice > $@
	@grep -q "npn13g2.* selft=0" $@ || { echo "$@: no npn13g2 was given selft=0" >&2; rm -f $@; exit 1; }

# signoff does not check antennas; the kit's own deck does, one block at a time
ANTENNA_DIR    := build/antenna
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
ANTENNA_DECK   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
antenna: $(LAYOUT_BUILT:layout/%.tcl=$(ANTENNA_DIR)/%.log)

$(ANTENNA_DIR)/%.log: $(LAYOUT_DIR)/%.gds
	@mkdir -p $(ANTENNA_DIR); rm -rf $(ANTENNA_DIR)/$* $@
	@$(KLAYOUT_PYTHON) -c 'import klayout.db' || { echo "$(KLAYOUT_PYTHON) has no klayout module" >&2; exit 1; }
	$(KLAYOUT_PYTHON) $(ANTENNA_DECK) --path=$< --antenna_only --mp=1 --run_dir=$(ANTENNA_DIR)/$* > $@.part 2>&1 || true
	@if grep -q "Violations were detected" $@.part; then \
	  grep "Violated rules" $@.part; echo "$*: antenna violations, see $(ANTENNA_DIR)/$*" >&2; exit 1; fi
	@grep -q "No DRC violations detected" $@.part \
	  || { tail -n 20 $@.part; echo "$*: the kit's antenna deck did not complete" >&2; exit 1; }
	@mv $@.part $@; echo "$*: no antenna violation"

pictures: $(LAYOUT_BUILT:layout/%.tcl=doc/layout_%.png)

doc/layout_%.png: $(LAYOUT_DIR)/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd source=$< -rd target=$@

# make check signs off the drawn blocks as built
check: layout extracted antenna
