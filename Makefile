# ---------------------------------------------------------------------------
# Makefile  build, tests and sign-off of Mostrim
# ---------------------------------------------------------------------------
SHELL := /bin/bash
B ?= column
C ?= tt

.PHONY: all netlists column rtl kitcells layout extracted test signoff bench cross record flow flow_png clean

all: netlists column rtl kitcells layout

netlists:
	$(MAKE) -f cells/Makefile.netlist netlists

# The column netlist is generated and committed; this remakes it from its script.
column: cells/mostrim_column.spice
cells/mostrim_column.spice: cells/gen_column.tcl
	tclsh cells/gen_column.tcl > $@.tmp && mv $@.tmp $@

# Kit gates of the benches' own decks, as Magic extracts the kit's layout (junction areas
# and wiring); signoff extract writes build/extracted/CELL.spice.
KITCELLS := buf_1 buf_2 buf_4 nor2_4 nand2_1 nand3_1 inv_1 dlygate4sd1_1
kitcells:
	signoff extract signoff/mostrim.toml $(KITCELLS:%=sky130_fd_sc_hd__%)

# Drawn leaves: each layout/CELL.tcl draws CELL in Magic and writes build/layout/CELL.mag
# and CELL.gds (with the kit devices' own cells beside them).
LAYOUT_LEAVES := mostrim_sa mostrim_trim mostrim_pchmux
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUT_LEAVES:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/$< > $*.log 2>&1 </dev/null \
	  || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout of $* wrote no GDS"; exit 1; }

# The drawn leaves as signoff extracts them (capacitance only), for runs outside signoff.
extracted: layout netlists
	signoff extract signoff/mostrim.toml $(LAYOUT_LEAVES)

rtl: build/rtl/mostrim_cal.vvp
build/rtl/mostrim_cal.vvp: rtl/mostrim_cal.sv rtl/mostrim_decode.mem
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -P mostrim_cal.DECODE_MEM=\"$(CURDIR)/rtl/mostrim_decode.mem\" rtl/mostrim_cal.sv

test: all
	sh tests/run.sh

signoff: all
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

# Outside CI: the cal and column benches at 5 processes x 2 supplies x 2 temperatures,
# on the nominal die (SEED=0) or one mismatch sample, with the drawn leaves extracted;
# results in build/cross/seed_SEED.
SEED ?= 0
JOBS ?= 4
cross: all extracted
	tclsh benches/cross.tcl $(SEED) $(JOBS)

# Outside CI: the model's 10,000-die read-failure record at the five corners, its
# parameters from block runs on the extracted leaves; summary in
# doc/read_failure_record.tsv, each die in build/record.
DIES ?= 10000
record: all extracted
	tclsh model/record.tcl $(DIES) $(JOBS)

# The stock OpenROAD flow of mostrim_cal on sky130hd and its figures, in build/flow;
# flow_png redraws doc/flow_mostrim_cal.png from that run.
flow:
	bash flow/run.sh

flow_png:
	$(PYTHON_EXE) flow/plot.py build/flow/results/sky130hd/mostrim_cal/base/6_final.gds doc/flow_mostrim_cal.png

bench: all
	signoff sim signoff/mostrim.toml $(B) --corner $(C)

clean:
	rm -rf build spec
