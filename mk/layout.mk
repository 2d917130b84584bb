# Array layout

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

LAYOUT_BUILD ?= build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/nictri_array.gds
LAYOUT_LOG := $(LAYOUT_BUILD)/nictri_array.log
LAYOUT_STRAPS := $(LAYOUT_BUILD)/straps.txt
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
LAYOUT_DRC_DIR := $(LAYOUT_BUILD)/drc
LAYOUT_PNG := doc/plots/nictri_array.png

.PHONY: array-layout array-drc array-png leaf-layouts leaf-drc

# Drawn leaf cells
# Each leaf is drawn by its own script into build/layout, where signoff/nictri_array.toml reads it.
LEAF_CELLS := nictri_ctrl nictri_switch nictri_casbias
LEAF_GDS := $(LEAF_CELLS:%=build/layout/%.gds)

all: leaf-layouts $(LAYOUT_GDS) build/spice/nictri_array_lvs.spice

# Write the array's schematic for the match
# The slice level goes in with it, and the estimated wire loads come out, since the drawn wires
# stand in for them.
build/spice/nictri_array_lvs.spice: spice/nictri_slice.spice spice/nictri_array.spice
	@mkdir -p $(dir $@)
	@{ echo "* nictri_array for the layout match, written by mk/layout.mk from spice/"; \
		cat spice/nictri_slice.spice; grep -v ' cparasitic ' spice/nictri_array.spice; } > $@
	@grep -q '^.subckt nictri_array ' $@ || { rm -f $@; echo "no nictri_array in $@"; exit 1; }

leaf-layouts: $(LEAF_GDS)

# Draw one leaf cell
# Magic exits 0 when it never reaches the script, so the GDS is checked as well.
$(LEAF_GDS): build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	@echo "magic: $<"
	@NICTRI_LAYOUT_DIR=build/layout $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1; \
		status=$$?; if [ $$status -ne 0 ]; then tail -n 20 build/layout/$*.log; echo "magic failed on $< (exit $$status)"; exit 1; fi
	@test -s $@ || { tail -n 20 build/layout/$*.log; echo "magic wrote no $@"; rm -f $@; exit 1; }

# Run the kit's KLayout deck on each leaf cell, one thread, density left out
leaf-drc: $(LEAF_GDS)
	@for cell in $(LEAF_CELLS); do \
		rm -rf build/layout/drc_$$cell; \
		$(KLAYOUT_PYTHON) $(LAYOUT_DRC) --path=build/layout/$$cell.gds --topcell=$$cell --run_dir=build/layout/drc_$$cell \
			--mp=1 --density_thr=1 --no_density > build/layout/drc_$$cell.log 2>&1; status=$$?; \
		report=$$(ls build/layout/drc_$$cell/*.lyrdb 2>/dev/null | head -n 1); \
		if [ -z "$$report" ]; then tail -n 20 build/layout/drc_$$cell.log; echo "no DRC report for $$cell"; exit 1; fi; \
		errors=$$(grep -o '<item>' $$report | wc -l); echo "$$cell: drc errors = $$errors"; \
		if [ $$status -ne 0 ] || [ $$errors -ne 0 ]; then echo "$$cell DRC failed (exit $$status)"; exit 1; fi; \
	done

# Draw the array and report the rail drop
# Magic exits 0 when it never reaches the script, so the outputs are checked as well.
define LAYOUT_RUN
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $(LAYOUT_GDS) $(LAYOUT_BUILD)/nictri_array.mag $(LAYOUT_STRAPS)
	@echo "magic: layout/nictri_array.tcl"
	@NICTRI_LAYOUT_DIR=$(LAYOUT_BUILD) $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/nictri_array.tcl < /dev/null > $(LAYOUT_LOG) 2>&1; \
		status=$$?; grep -E '^layout: ' $(LAYOUT_LOG); \
		if [ $$status -ne 0 ]; then tail -n 20 $(LAYOUT_LOG); echo "magic failed on layout/nictri_array.tcl (exit $$status)"; exit 1; fi
	@test -s $(LAYOUT_GDS) || { tail -n 20 $(LAYOUT_LOG); echo "magic wrote no $(LAYOUT_GDS)"; exit 1; }
	@test -s $(LAYOUT_BUILD)/nictri_array.mag || { echo "magic wrote no $(LAYOUT_BUILD)/nictri_array.mag"; exit 1; }
	@test -s $(LAYOUT_STRAPS) || { echo "magic wrote no $(LAYOUT_STRAPS)"; exit 1; }
	@$(PYTHON) scripts/rail_drop.py $(LAYOUT_STRAPS)
endef

array-layout:
	$(LAYOUT_RUN)

$(LAYOUT_GDS): layout/nictri_array.tcl layout/common.tcl $(LEAF_GDS)
	$(LAYOUT_RUN)

# Run the kit's KLayout deck on one thread
# The deck takes its thread count from --density_thr in every table, not only density.
# Density is a global, chip-wide rule met by fill at the top level, so it is reported but not gated.
array-drc: $(LAYOUT_GDS)
	@rm -rf $(LAYOUT_DRC_DIR)
	@echo "klayout drc: $(LAYOUT_GDS)"
	@$(KLAYOUT_PYTHON) $(LAYOUT_DRC) --path=$(LAYOUT_GDS) --topcell=nictri_array --run_dir=$(LAYOUT_DRC_DIR) \
		--mp=1 --density_thr=1 --no_density > $(LAYOUT_BUILD)/drc.log 2>&1; status=$$?; \
		report=$$(ls $(LAYOUT_DRC_DIR)/*.lyrdb 2>/dev/null | head -n 1); \
		if [ -z "$$report" ]; then tail -n 20 $(LAYOUT_BUILD)/drc.log; echo "no DRC report in $(LAYOUT_DRC_DIR)"; exit 1; fi; \
		errors=$$(grep -o '<item>' $$report | wc -l); \
		grep -E 'Violated rules|Total DRC Run time' $(LAYOUT_BUILD)/drc.log; \
		echo "drc errors = $$errors ($$report)"; \
		if [ $$status -ne 0 ] || [ $$errors -ne 0 ]; then echo "array DRC failed (exit $$status)"; exit 1; fi
	@$(KLAYOUT_PYTHON) $(LAYOUT_DRC) --path=$(LAYOUT_GDS) --topcell=nictri_array --run_dir=$(LAYOUT_DRC_DIR)/density \
		--mp=1 --density_thr=1 --density_only > $(LAYOUT_BUILD)/drc_density.log 2>&1 || true
	@echo "global density, chip-level fill not added:"
	@grep -E 'Density % =' $(LAYOUT_BUILD)/drc_density.log | sed 's/.*: \([A-Za-z0-9]* *Density\)/  \1/' \
		|| { echo "no density report in $(LAYOUT_BUILD)/drc_density.log"; exit 1; }

# Draw the layout picture
array-png: $(LAYOUT_GDS) layout/plot_layout.py
	@mkdir -p $(dir $(LAYOUT_PNG))
	@rm -f $(LAYOUT_PNG)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(LAYOUT_GDS) $(LAYOUT_PNG)
	@test -s $(LAYOUT_PNG) || { echo "no $(LAYOUT_PNG)"; exit 1; }
	@size=$$(stat -c %s $(LAYOUT_PNG)); echo "$(LAYOUT_PNG): $$size bytes"; \
		if [ $$size -ge 204800 ]; then echo "$(LAYOUT_PNG) is over 200 kB"; exit 1; fi

# INL at tt on the drawn array, with capacitance only and with resistance as well, outside CI
# Magic's resistance extraction of the whole array takes a few minutes and the INL run on it
# several more, so the comparison is a target of its own. Both runs are the nominal sample.
ARRAY_INL_RC := build/layout/nictri_array_inl_rc.toml
.PHONY: array-rc
array-rc: all
	@mkdir -p $(dir $(ARRAY_INL_RC))
	@{ echo "# Written by mk/layout.mk from layout/nictri_array_inl.toml, with resistance extraction on the array"; \
		sed 's|^schematic = "build/spice/nictri_array_lvs.spice"$$|&\nparasitics = "rc"|' layout/nictri_array_inl.toml; } > $(ARRAY_INL_RC)
	@grep -q '^parasitics = "rc"' $(ARRAY_INL_RC) || { echo "no parasitics line in $(ARRAY_INL_RC)"; exit 1; }
	signoff sim layout/nictri_array_inl.toml inl --corner tt --samples 0
	signoff sim $(ARRAY_INL_RC) inl --corner tt --samples 0
