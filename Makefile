# ==========================================================================
# Makefile  from the design file to a signed-off column
# ==========================================================================

DESIGN   ?= designs/cim_column.tcl
CONFIG   ?= signoff/cim_column.toml
CELLS    := cim_bitcell
STACKS   := cim_bitcell_stack
PAIRS    := si_pair
BIAS     := cim_bias
SCHEMATICS := si_cell si_pair cim_bias
SIZES    := build/sizes/cim_column.tcl
KLAYOUT  ?= klayout
XSCHEM   ?= xschem
TCLSH    ?= tclsh

export PDK      := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

.PHONY: all sizes netlists layout benches test signoff clean

all: sizes netlists layout benches

# ---------------------------------------------------------------- sizing
sizes: $(SIZES)

$(SIZES): $(DESIGN) trumirrorsizer lib/design.tcl lib/ngspice.tcl lib/oppoint.tcl lib/equations.tcl lib/sizing.tcl lib/si_pair.tcl \
          lib/cim_bias.tcl
	$(TCLSH) trumirrorsizer size $(DESIGN)

# ---------------------------------------------------------------- schematics
NETLISTS := $(CELLS:%=build/netlists/%.spice) $(STACKS:%=build/netlists/%.spice) \
            $(SCHEMATICS:%=build/netlists/%.spice)

netlists: $(NETLISTS)

# One run writes every netlist, so they are one grouped target.
$(NETLISTS) &: $(SIZES) lib/cells.tcl lib/xschem.tcl lib/si_pair.tcl lib/cim_bias.tcl
	$(TCLSH) trumirrorsizer schematics

BENCHES := benches/cim_bitcell.spice benches/si_pair.spice benches/cim_bias.spice benches/cim_bias_fs.spice \
           benches/cim_bias_sleep.spice

benches: $(BENCHES)

$(BENCHES) &: $(SIZES) $(DESIGN) lib/cells.tcl lib/xschem.tcl lib/si_pair.tcl lib/cim_bias.tcl netlists
	$(TCLSH) trumirrorsizer benches $(DESIGN)

# ---------------------------------------------------------------- layout
layout: $(CELLS:%=build/gds/%.gds) $(STACKS:%=build/gds/%.gds) $(PAIRS:%=build/gds/%.gds) \
        $(BIAS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/common.py $(SIZES)
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/$*.py -rd sizes=$(SIZES) -rd output=$@

build/gds/cim_bitcell_stack.gds: layout/cim_bitcell_stack.py layout/common.py build/gds/cim_bitcell.gds
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/cim_bitcell_stack.py -rd cell=build/gds/cim_bitcell.gds -rd output=$@

# The pair is drawn from its netlist, which gives the devices and their nets.
build/gds/si_pair.gds: layout/si_pair.py layout/common.py layout/route.py $(SIZES) build/netlists/si_pair.spice
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/si_pair.py -rd sizes=$(SIZES) -rd netlist=build/netlists/si_pair.spice -rd output=$@

# So is the bias cell.
build/gds/cim_bias.gds: layout/cim_bias.py layout/common.py layout/route.py $(SIZES) build/netlists/cim_bias.spice
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/cim_bias.py -rd sizes=$(SIZES) -rd netlist=build/netlists/cim_bias.spice -rd output=$@

# ---------------------------------------------------------------- kit LVS
LVS_KIT    := scripts/lvs_kit.sh
LVS_RUNS   := build/lvs-kit
LVS_TEST   := build/lvs-kit-test
LVS_CASE   := $(firstword $(CELLS))
LVS_WIDTH  := tests/cases/lvs_kit/width.sed

# Nets of a cell whose labelled pieces the level above joins in metal, which
# the kit's deck takes as one net: the bitcell's two VSS rails, which meet in
# the cell only through the substrate.
LVS_JOINED_cim_bitcell := VSS

export PYTHON_EXE ?= python3
export LVS_MODE   ?= deep
export LVS_DECK   ?= $(KLAYOUT_PATH)/tech/lvs/run_lvs.py

.PHONY: lvs-kit test-lvs-kit

lvs-kit: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/netlists/%.spice) \
         $(PAIRS:%=build/gds/%.gds) $(PAIRS:%=build/netlists/%.spice) \
         $(BIAS:%=build/gds/%.gds) $(BIAS:%=build/netlists/%.spice)
	@status=0; \
	$(foreach cell,$(CELLS) $(PAIRS) $(BIAS),\
	    $(LVS_KIT) build/gds/$(cell).gds build/netlists/$(cell).spice $(LVS_RUNS)/$(cell) $(LVS_JOINED_$(cell)) || status=1;) \
	exit $$status

# The widened copy must end in the deck's mismatch line, not in a crash.
test-lvs-kit: build/gds/$(LVS_CASE).gds build/netlists/$(LVS_CASE).spice
	@rm -rf $(LVS_TEST)
	@mkdir -p $(LVS_TEST)
	@sed -f $(LVS_WIDTH) build/netlists/$(LVS_CASE).spice > $(LVS_TEST)/$(LVS_CASE).spice
	@status=0; \
	if cmp -s build/netlists/$(LVS_CASE).spice $(LVS_TEST)/$(LVS_CASE).spice; then \
	    echo "test-lvs-kit: $(LVS_WIDTH) changed no width of $(LVS_CASE)" >&2; status=1; \
	fi; \
	$(LVS_KIT) build/gds/$(LVS_CASE).gds build/netlists/$(LVS_CASE).spice $(LVS_TEST)/clean $(LVS_JOINED_$(LVS_CASE)) || status=1; \
	$(LVS_KIT) build/gds/$(LVS_CASE).gds $(LVS_TEST)/$(LVS_CASE).spice $(LVS_TEST)/width $(LVS_JOINED_$(LVS_CASE)); \
	if [ $$? -ne 1 ]; then \
	    echo "test-lvs-kit: the widened $(LVS_CASE) gave no mismatch" >&2; status=1; \
	fi; \
	if [ $$status -eq 0 ]; then echo "test-lvs-kit: pass"; else echo "test-lvs-kit: FAIL" >&2; fi; \
	exit $$status

# ---------------------------------------------------------------- guard ring
.PHONY: check-guard-ring

check-guard-ring: build/gds/si_pair.gds
	$(KLAYOUT) -zz -r layout/check_guard_ring.py -rd gds=build/gds/si_pair.gds -rd top=si_pair -rd group=si_pair_memory

# ---------------------------------------------------------------- checks
test: all
	$(TCLSH) tests/all.tcl
	$(MAKE) test-lvs-kit

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# ---------------------------------------------------------------- drawings
DRAWINGS := $(patsubst xschem/%.sch,build/svg/%.svg,$(wildcard xschem/*.sch))

.PHONY: svg

svg: $(DRAWINGS)
	@test -n "$(DRAWINGS)" || { echo "svg: xschem/ holds no schematic" >&2; exit 1; }

build/svg/%.svg: xschem/%.sch $(wildcard xschem/*.sym) lib/xschem.tcl scripts/svg.tcl
	$(TCLSH) scripts/svg.tcl build/svg $<
