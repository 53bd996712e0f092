# WOOL: Magic Tcl layout primitives on SKY130, their schematics and sign-off.
#   make          every GDS and netlist of the sign-off library, into build/
#   make test     pytest, then the whole sign-off (signoff run signoff/wool.toml)
#   make figures  the extracted R and C figures of docs/primitives.md
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds sky130A)
endif
PDK       ?= sky130A
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON    ?= python3
# xschem wants a ~/.xschem folder; CI runs with an empty HOME.
XSCHEM    := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'

# The cells of the sign-off library: default instances of the primitives.
CELLS     := wool_guard_ring wool_res_array wool_mim_array
LIBTCL    := lib/wool.tcl lib/build.tcl $(wildcard lib/wool_*.tcl)

GDS       := $(CELLS:%=build/gds/%.gds)
NETLISTS  := $(CELLS:%=build/netlist/%.spice)

.PHONY: all gds netlists test pytest signoff figures clean
all: gds netlists

gds: $(GDS)
netlists: $(NETLISTS)

build/gds/%.gds: $(LIBTCL)
	@mkdir -p build/gds
	WOOL_CELL=$* WOOL_GDS=$@ $(MAGIC) lib/build.tcl </dev/null >build/gds/$*.build.log 2>&1 \
	  || { cat build/gds/$*.build.log; rm -f $@; exit 1; }

build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1 \
	  || { cat build/netlist/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/wool.toml

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/wool.toml

clean:
	rm -rf build
