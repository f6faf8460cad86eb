# Schematic netlists

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEM ?= xschem
XSCHEM_RC := xschem/xschemrc
SPICE_DIR := build/spice

SPICE_CELLS = guardring_p guardring_n tgate_n2 tgate_n5 tgate_n25 tgate_np mimarray_c0 mimarray_small \
	res_hpo_0p35 res_hpo_1p41 \
	mirror_n2 mirror_pcas ccpair_p160 ccpair_plvt8 mirror_nb mirror_ns
SPICE_NETLISTS = $(SPICE_CELLS:%=$(SPICE_DIR)/%.spice)

# Cells drawn only as schematics, so far without a layout
SCHEMATIC_CELLS = lnta cs_filter
SCHEMATIC_NETLISTS = $(SCHEMATIC_CELLS:%=$(SPICE_DIR)/%.spice)

# Netlist the schematic-only cells, and the children that xschem writes into
# them, in the kit's simulation form. signoff simulates these files, and that
# form gives every transistor its junction areas and perimeters and the mult by
# which the kit scales mismatch. The signed-off cells keep the LVS form, which
# LVS compares with their layouts and which leaves the junctions out.
lvs_form = $(if $(filter $*,$(SCHEMATIC_CELLS)),0,1)

# Several xschem runs started in the same second can clash on their undo
# files and exit 1 or cut a netlist short. Keep undo in memory and let
# flock run them one after another, also under make -j. The kit rc also
# opens a TCP listener for a waveform viewer, which a batch run must not.
XSCHEM_TCL = set undo_type memory; set bespice_listen_port {}; set top_is_subckt 1; set lvs_netlist $(lvs_form)
XSCHEM_LOCK := $(SPICE_DIR)/.xschem.lock

# Keep the including Makefile's default goal
spice_saved_goal := $(.DEFAULT_GOAL)

.PHONY: spice
spice: $(SPICE_NETLISTS)
spice: $(SCHEMATIC_NETLISTS)

.DEFAULT_GOAL := $(spice_saved_goal)

$(SPICE_DIR)/%.spice: xschem/%.sch xschem/%.sym $(XSCHEM_RC) xschem/views.mk
	@echo "netlist $* -> $@"
	@mkdir -p $(SPICE_DIR)
	@rm -f $@ $@.tmp

# Create HOME/.xschem first, because xschem may exit 1 without a netlist when it is missing
	@mkdir -p "$$HOME/.xschem"

	@flock $(XSCHEM_LOCK) $(XSCHEM) -n -s -q -x -r --rcfile $(XSCHEM_RC) \
		--tcl '$(XSCHEM_TCL)' -o $(SPICE_DIR) -N $(@F).tmp $< \
		< /dev/null > $(SPICE_DIR)/$*.log 2>&1 \
		|| { cat $(SPICE_DIR)/$*.log; echo "error: xschem failed on $<" >&2; exit 1; }

# Check the netlist
	@test -s $@.tmp || { cat $(SPICE_DIR)/$*.log; echo "error: no netlist written for $*" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@.tmp || { echo "error: $@.tmp has no .subckt $* line" >&2; exit 1; }
	@grep -q '^\.ends' $@.tmp || { echo "error: $@.tmp has no .ends line" >&2; exit 1; }

# Drop the absolute schematic and symbol paths, so the netlist does not depend on the checkout
	@sed -e '/^\*\* sch_path:/d' -e '/^\*\* sym_path:/d' $@.tmp > $@
	@rm -f $@.tmp

# Netlist a schematic-only cell again when a cell it instances changes
$(SCHEMATIC_NETLISTS): $(SPICE_CELLS:%=xschem/%.sch) $(SPICE_CELLS:%=xschem/%.sym) xschem/lnta.sch xschem/lnta.sym
