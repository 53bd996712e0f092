ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds sky130A)
endif
PDK       ?= sky130A
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON    ?= python3
# KLayout's Python (the tool set's; python3 with the klayout module will do).
PYTHON_EXE ?= python3
# xschem wants a ~/.xschem folder; CI runs with an empty HOME.
XSCHEM    := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'

# The cells of the sign-off library: default instances of the primitives.
CELLS     := wool_guard_ring wool_res_array wool_mim_array wool_diffpair_cc wool_pnp_cc8 \
             wool_mirror wool_ref wool_comp_n wool_comp_p wool_v2i
LIBTCL    := lib/wool.tcl lib/build.tcl $(wildcard lib/wool_*.tcl) $(wildcard cells/*.tcl)

# The own structure check: GDS:CELL:NET of each cell with a guard ring.
# NET '-': no guard ring by design (the MiM array lies on met3/met4).
STRUCTURES := build/gds/wool_guard_ring.gds:wool_guard_ring:ring \
              build/gds/wool_res_array.gds:wool_res_array:sub \
              build/gds/wool_mim_array.gds:wool_mim_array:- \
              build/gds/wool_diffpair_cc.gds:wool_diffpair_cc:b \
              build/gds/wool_pnp_cc8.gds:wool_pnp_cc8:c \
              build/gds/wool_mirror.gds:wool_mirror:b \
              build/gds/wool_ref.gds:wool_ref:vss \
              build/gds/wool_comp_n.gds:wool_comp_n:vss \
              build/gds/wool_comp_p.gds:wool_comp_p:vss \
              build/gds/wool_v2i.gds:wool_v2i:vss

GDS       := $(CELLS:%=build/gds/%.gds)
# The Iptat hand check reads wool_ref's extraction.
REF_NETLIST := build/extracted/wool_ref.spice

# Blocks whose schematic a script types out.
TYPED     := wool_ref wool_comp_n wool_comp_p wool_v2i wool_dac6 wool_vco
NETLISTS  := $(sort $(CELLS:%=build/netlist/%.spice) $(TYPED:%=build/netlist/%.spice))

.PHONY: all gds netlists test pytest check-structures signoff figures kit-res-tc sizing sizing-check cost crossings clean \
        drift-applied transfer-full vco-crossings vco-study vco-settle
all: gds netlists

gds: $(GDS)
netlists: $(NETLISTS)

build/gds/%.gds: $(LIBTCL)
	@mkdir -p build/gds
	WOOL_CELL=$* WOOL_GDS=$@ $(MAGIC) lib/build.tcl </dev/null >build/gds/$*.build.log 2>&1 \
	  || { cat build/gds/$*.build.log; rm -f $@; exit 1; }

xschem/wool_ref.sch xschem/wool_ref.sym: xschem/wool_ref.py
	$(PYTHON) xschem/wool_ref.py

# The comparators' schematics take their device table from the layout script.
xschem/wool_comp_n.sch xschem/wool_comp_p.sch xschem/wool_comp_n.sym xschem/wool_comp_p.sym &: \
		xschem/wool_comp.py xschem/wool_ref.py cells/wool_comp.tcl
	$(PYTHON) xschem/wool_comp.py

# So does the V-to-I converter's.
xschem/wool_v2i.sch xschem/wool_v2i.sym &: \
		xschem/wool_v2i.py xschem/wool_comp.py xschem/wool_ref.py cells/wool_v2i.tcl
	$(PYTHON) xschem/wool_v2i.py

# The trim DAC's string comes from the sizing study's partition.
xschem/wool_dac6.sch xschem/wool_dac6.sym &: xschem/wool_dac6.py xschem/wool_ref.py sizing/design.json
	$(PYTHON) xschem/wool_dac6.py

# The converter's top places the blocks' symbols by their pin boxes.
xschem/wool_vco.sch xschem/wool_vco.sym &: xschem/wool_vco.py xschem/wool_dac6.py xschem/wool_ref.py \
		xschem/wool_ref.sym xschem/wool_dac6.sym xschem/wool_comp_n.sym xschem/wool_comp_p.sym \
		xschem/wool_v2i.sym xschem/wool_mim_array.sym
	$(PYTHON) xschem/wool_vco.py

# The top's netlist holds the blocks' subcircuits, netlisted from their schematics.
build/netlist/wool_vco.spice: $(filter-out xschem/wool_vco.sch,$(wildcard xschem/wool_*.sch)) xschem/wool_dac6.sch

build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1 \
	  || { cat build/netlist/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON_EXE) checks/structures.py $(STRUCTURES)
	$(MAKE) sizing-check
	$(MAKE) figures
	signoff run signoff/wool.toml

check-structures: gds
	$(PYTHON_EXE) checks/structures.py $(STRUCTURES)

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/wool.toml

# Sizing study (issue 3): kit TCs by ngspice, the window, full scale and trim.
# Writes the committed sizing/design.json, doc/sizing.md and
# doc/sizing_drift.png; deterministic, so a clean clone writes them anew
# byte for byte (make sizing-check).
SIZING_OUT := sizing/design.json doc/sizing.md doc/sizing_drift.png
sizing:
	$(PYTHON) sizing/extract.py --kit $(PDK) --out build/sizing/extract.json
	$(PYTHON) sizing/loop.py --vin 0.5 --units-r 32 --l 21 --units-c 24 --dv 0.5 --json build/sizing/loop.json
	$(PYTHON) sizing/solve.py --extract build/sizing/extract.json --loop build/sizing/loop.json --paper

sizing-check: sizing
	git diff --exit-code -- $(SIZING_OUT) || { echo "make sizing changed committed files"; exit 1; }

# Figures of doc/primitives.md: R and C of the arrays from the netlists that
# signoff extracts (build/extracted/), by ngspice, against hand values.  The
# sign-off's transfer_blocks bench reads the blocks' netlists there too.
figures: gds netlists
	signoff extract signoff/wool.toml wool_res_array wool_mim_array wool_pnp_cc8 wool_ref wool_v2i \
	  wool_comp_n wool_comp_p
	$(PYTHON) benches/res_array_r.py
	$(PYTHON) benches/mim_array_c.py
	$(PYTHON) benches/pnp_dvbe.py
	$(PYTHON) benches/ref_iptat.py --netlist $(REF_NETLIST)
	$(PYTHON) benches/v2i_rsum.py

# Outside CI, after a sign-off run: the benches of wool_ref, the comparators and
# wool_v2i at the crossings that no corner holds, on the extraction of that run
# (the N comparator at Vref1 = 1.12 V, its least headroom; the P one at Vref2 =
# 0.45 V; wool_v2i with Vc at 1.13 V, the charge copy's least headroom).
SIGNOFF_RUNS := build/signoff/wool
crossings:
	@rm -rf build/crossings
	$(PYTHON) benches/crossings.py $(SIGNOFF_RUNS)/spec/ref/ss_cold --init $(SIGNOFF_RUNS)/spice --out build/crossings/ref
	$(PYTHON) benches/crossings.py $(SIGNOFF_RUNS)/spec/ref_start/ss_cold --init $(SIGNOFF_RUNS)/spice --out build/crossings/ref_start
	$(PYTHON) benches/crossings.py $(SIGNOFF_RUNS)/spec/comp_n/ss_cold_vref_1.12 --init $(SIGNOFF_RUNS)/spice \
	  --out build/crossings/comp_n --print '^comp_\w+ '
	$(PYTHON) benches/crossings.py $(SIGNOFF_RUNS)/spec/comp_p/ss_cold_vref_0.45 --init $(SIGNOFF_RUNS)/spice \
	  --out build/crossings/comp_p --print '^comp_\w+ '
	$(PYTHON) benches/crossings.py $(SIGNOFF_RUNS)/spec/v2i/ss_cold_vhold_1.13 --init $(SIGNOFF_RUNS)/spice \
	  --out build/crossings/v2i --print '^v2i_\w+ '
	$(PYTHON) benches/crossings.py $(SIGNOFF_RUNS)/spec/vco_start/ss_cold --init $(SIGNOFF_RUNS)/spice \
	  --out build/crossings/vco_start --print '^(vco_\w+|ramp|cut) '

# Issue 6 case 1: R(T) of one res_xhigh_po unit in the kit's two model sets.
kit-res-tc:
	@rm -rf build/kit_res_tc && mkdir -p build/kit_res_tc
	cp benches/kit_res_tc/r_combined.sp benches/kit_res_tc/r_ngspice.sp benches/kit_res_tc/.spiceinit build/kit_res_tc/
	cd build/kit_res_tc && for s in combined ngspice; do \
	  ngspice -b r_$$s.sp >r_$$s.out 2>&1 || { cat r_$$s.out; exit 1; }; \
	  test "$$(grep -cE '^r_[a-z]+_(m40|27|125) = [0-9][0-9.e+]*$$' r_$$s.out)" = 3 \
	    || { echo "r_$$s.out: not three R figures"; cat r_$$s.out; exit 1; }; \
	  grep -E '^r_' r_$$s.out; done

# Issue 8: CPU seconds per simulated us of the old and new resistor partitions,
# two ngspice runs at once (several minutes, so neither in make test nor in CI).
cost:
	$(PYTHON) sizing/cost.py --jobs 2

clean:
	rm -rf build

# wool_vco's drift bench at each corner's process, R and C with the kit's older
# model set (libs.tech/ngspice), which applies the resistor TC: the own check
# under the drift row's tool: row.  Fails when a corner's figure is above the
# drift row's limit; two corners at a time.
VCO_CORNERS := tt ss_cold ss_hot ff_cold ff_hot sf_cold fs_hot
drift-applied: build/netlist/wool_vco.spice
	@$(MAKE) --no-print-directory -k -j2 $(VCO_CORNERS:%=drift-applied-%)
drift-applied-%: build/netlist/wool_vco.spice
	$(PYTHON) benches/vco.py drift-applied $*

# Outside CI, after `signoff sim signoff/wool.toml transfer --schematic` (and
# dac and transfer_blocks): the transfer bench with ten points of Vin at each
# corner; the transfer, dac and transfer_blocks benches at the crossings that
# no corner holds; the time-step study.
VCO_RUNS ?= build/signoff/wool.sim.transfer/spec/transfer
transfer-full:
	@for c in $(VCO_CORNERS); do d=build/transfer_full/$$c; mkdir -p $$d; \
	  SIGNOFF_HEADER=$(VCO_RUNS)/$$c/header.spice SIGNOFF_NETLIST=$(VCO_RUNS)/$$c/cells.spice \
	  SIGNOFF_DIR=$$d SIGNOFF_VDD=$$(sed -n 's/^.param vdd=//p' $(VCO_RUNS)/$$c/header.spice) \
	  SIGNOFF_TEMP=$$(sed -n 's/^.temp //p' $(VCO_RUNS)/$$c/header.spice) \
	  $(PYTHON) benches/vco.py transfer --full | sed "s/^/$$c /" || exit 1; done
DAC_RUNS ?= build/signoff/wool.sim.dac/spec/dac
BLOCK_RUNS ?= build/signoff/wool.sim.transfer_blocks/spec/transfer_blocks
vco-crossings:
	$(PYTHON) benches/vco_crossings.py $(VCO_RUNS)/tt build/vco_crossings
	$(PYTHON) benches/vco_crossings.py $(DAC_RUNS)/tt build/dac_crossings dac
	$(PYTHON) benches/vco_crossings.py $(BLOCK_RUNS)/tt build/vco_crossings_blocks blocks build/extracted
vco-study:
	@mkdir -p build/vco_study
	SIGNOFF_HEADER=$(VCO_RUNS)/tt/header.spice SIGNOFF_NETLIST=$(VCO_RUNS)/tt/cells.spice \
	  SIGNOFF_DIR=build/vco_study SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 $(PYTHON) benches/vco.py study

# Outside CI: wool_ref's settling inside the converter after power-up, at the
# seven corners on the schematic.  The bench is not in signoff/wool.toml, so a
# scratch configuration in build/ adds it.
vco-settle: build/netlist/wool_vco.spice
	@printf '%s\n' 'include = "signoff/wool.toml"' 'name = "settle"' '' '[[bench]]' \
	  'name = "vco_settle"' 'deck = "benches/vco_settle.sp"' >build/settle.toml
	signoff sim build/settle.toml vco_settle --schematic -j 4
