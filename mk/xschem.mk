# Leaf cell netlists

PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem

XSCHEM_BUILD := build/xschem
XSCHEM_CELLS := nictri_ctrl nictri_switch nictri_dummy nictri_casbias nictri_gbias nictri_refmirror nictri_dumpbias
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=$(XSCHEM_BUILD)/%.spice)

.PHONY: netlists

all: netlists

netlists: $(XSCHEM_NETLISTS)

$(XSCHEM_BUILD):
	mkdir -p $@

# Make the user folder before any run
# Runs that start together without it race to create it and can exit 1 with no netlist.
$(HOME)/.xschem:
	mkdir -p $@

# Write one cell as a real subcircuit
# The port order comes from the cell's symbol, so the symbol is a prerequisite.
# xschem exits 0 when a symbol is missing, so its log is checked as well.
$(XSCHEM_BUILD)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | $(XSCHEM_BUILD) $(HOME)/.xschem
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) $(XSCHEM) -n -s -q -x -r --rcfile xschem/xschemrc \
		--tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(XSCHEM_BUILD) -N $*.spice $< > $(XSCHEM_BUILD)/$*.log 2>&1 \
		|| { cat $(XSCHEM_BUILD)/$*.log; rm -f $@; echo "xschem failed on $<"; exit 1; }
	@if grep -E '^(Error|Warning)|not found' $(XSCHEM_BUILD)/$*.log; then \
		rm -f $@; echo "xschem reported problems on $<"; exit 1; fi
	@grep -q '^\.subckt $* ' $@ || { rm -f $@; echo "no .subckt $* in $@"; exit 1; }
	@echo "netlisted $* into $@"
