SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

LEAF_CELLS := savtx_opamp savtx_refdev savtx_trimleg savtx_manifold_row savtx_swbias savtx_unit_sw
NETLISTS := $(LEAF_CELLS:%=build/xschem/%.spice)
TYPED := spice/savtx_srcarray.spice spice/savtx_swarray.spice bench/srcarray_drains.inc bench/trim_slice.inc \
	bench/static_codes.inc bench/model_codes.inc bench/dac_codes.inc bench/iq_codes.inc
LAYOUT := build/layout/savtx_srcarray.gds
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# A whole-DAC ngspice run holds about 3 GB with the kit's models and the pair's transient about 6 GB,
# so the job count follows memory as well as cores.
JOBS ?= $(shell cores=$$(nproc); memory=$$(awk '/MemAvailable/ {print int($$2 / 4000000)}' /proc/meminfo); \
	echo $$(( memory < cores ? (memory > 0 ? memory : 1) : cores )))

.PHONY: all netlists typed schematic-images layout antenna layout-image decoder-image demo static test unit signoff clean

all: netlists typed decoder layout

# LEAF CELLS FROM XSCHEM
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/xschem $*.sch
	test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# SCHEMATIC PICTURES
# xschem writes SVG without an X display; ImageMagick renders it. Needs the DejaVu fonts.
schematic-images: $(LEAF_CELLS:%=doc/schematic_%.png)

doc/schematic_%.png: xschem/%.sch xschem/xschemrc xschem/svg_inline.awk
	mkdir -p build/images $(HOME)/.xschem
	rm -f build/images/$*.svg
	cd xschem && xschem -q -x --rcfile xschemrc --tcl 'set dark_colorscheme 0; set undo_type memory' \
	    --command 'xschem zoom_full; xschem print svg ../build/images/$*.svg 1560 1560' $*.sch > /dev/null
	test -s build/images/$*.svg || { echo "xschem wrote no picture of $*"; exit 1; }
	awk -f xschem/svg_inline.awk build/images/$*.svg > build/images/$*.inline.svg
	convert -background white build/images/$*.inline.svg -flatten -trim +repage \
	    -bordercolor white -border 16 -depth 8 $@

# TYPED-OUT NETLISTS
typed: $(TYPED)

spice/savtx_srcarray.spice: spice/gen_srcarray.tcl
	tclsh $< > $@.tmp && mv $@.tmp $@

spice/savtx_swarray.spice: spice/gen_swarray.tcl
	tclsh $< > $@.tmp && mv $@.tmp $@

bench/trim_slice.inc: bench/gen_trim_slice.tcl spice/wrap.tcl
	tclsh $< > $@.tmp && mv $@.tmp $@

bench/srcarray_drains.inc: bench/gen_srcarray_drains.tcl spice/wrap.tcl
	tclsh $< > $@.tmp && mv $@.tmp $@

bench/static_codes.inc: bench/gen_static_codes.tcl bench/pwl.tcl
	tclsh $< > $@.tmp && mv $@.tmp $@

bench/model_codes.inc: bench/gen_static_codes.tcl bench/pwl.tcl
	tclsh $< steps > $@.tmp && mv $@.tmp $@

bench/dac_codes.inc: bench/gen_dac_codes.tcl bench/pwl.tcl
	tclsh $< > $@.tmp && mv $@.tmp $@

bench/iq_codes.inc: bench/gen_iq_codes.tcl bench/pwl.tcl
	tclsh $< > $@.tmp && mv $@.tmp $@

# STARTING VALUES OF THE CORE
# Typed out from ngspice operating points, so it stays out of TYPED: CI does not retype and diff it.
.PHONY: nodeset
nodeset: bench/core_nodeset.inc bench/trim_nodeset.inc

bench/core_nodeset.inc: bench/gen_core_nodeset.tcl spice/wrap.tcl spice/savtx_ref.spice spice/savtx_srcarray.spice \
	    build/xschem/savtx_opamp.spice build/xschem/savtx_refdev.spice build/xschem/savtx_trimleg.spice \
	    build/xschem/savtx_manifold_row.spice build/xschem/savtx_swbias.spice
	tclsh $< build/nodeset > $@.tmp && mv $@.tmp $@

bench/trim_nodeset.inc: bench/core_nodeset.inc
	tclsh bench/gen_core_nodeset.tcl build/nodeset trim > $@.tmp && mv $@.tmp $@

# DRAWN SOURCE ARRAY
# Magic returns 0 after an error in its script, so the rule removes the old GDS first and checks
# that a new one was written.
layout: $(LAYOUT) build/layout/savtx_unit_sw.gds

$(LAYOUT): layout/savtx_srcarray.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1 \
	    || { cat build/layout/magic.log; exit 1; }
	test -s $@ || { cat build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

# DRAWN UNIT SWITCH CELL
.PHONY: unit-sw-layout
unit-sw-layout: build/layout/savtx_unit_sw.gds

build/layout/savtx_unit_sw.gds: layout/savtx_unit_sw.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/unit_sw.log 2>&1 \
	    || { cat build/layout/unit_sw.log; exit 1; }
	test -s $@ || { cat build/layout/unit_sw.log; echo "magic wrote no $@"; exit 1; }

# Antenna ratios of the drawn array: signoff's DRC leaves antennas out, so Magic's antennacheck
# runs with the kit's rules. A log without the count fails.
antenna: $(LAYOUT) layout/antenna.tcl
	cd build/layout && ANTENNA_GDS=savtx_srcarray.gds ANTENNA_TOP=savtx_srcarray \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/antenna.tcl < /dev/null \
	    > antenna.log 2>&1 || { cat antenna.log; exit 1; }
	count=$$(sed -n 's/^antenna_violations = \([0-9][0-9]*\)$$/\1/p' build/layout/antenna.log); \
	test -n "$$count" || { cat build/layout/antenna.log; echo "antennacheck printed no count"; exit 1; }; \
	echo "antenna_violations = $$count"; \
	test "$$count" -eq 0 || { echo "areas in build/layout/savtx_srcarray.antenna.txt"; exit 1; }

# Committed picture of the array, drawn by KLayout's Python module
layout-image: $(LAYOUT) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) doc/srcarray_layout.png 1600 340 3

# The routed decoder, from the last `make flow`
decoder-image: layout/plot_layout.py
	test -s build/flow/results/sky130hd/savtx_decoder/base/6_final.gds || { echo "run make flow first"; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py build/flow/results/sky130hd/savtx_decoder/base/6_final.gds \
	    doc/decoder_layout.png 700 700 5

# DECODER
include rtl/decoder.mk
include flow/flow.mk
include doc/plots.mk

# RUNS
demo: all
	signoff sim signoff/savtx.toml dac --corner tt

# One static sweep at one corner without mismatch, while designing.
CORNER ?= tt
static: all
	signoff sim signoff/savtx.toml static --corner $(CORNER) --samples 0

unit:
	tclsh tests/all.tcl

# The unit tests, the antenna check (about two minutes of Magic) and every configuration but the
# main one run beside the main configuration, so that no core waits on a two-core machine. Their
# logs follow the main run's output.
MAIN_CONFIG := signoff/savtx.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

test: all
	$(MAKE) -B typed
	git diff --exit-code -- $(TYPED)
	mkdir -p build/logs
	status=0; pids=""; \
	$(MAKE) --no-print-directory unit antenna > build/logs/checks.log 2>&1 & pids="$$pids $$!"; \
	for config in $(OTHER_CONFIGS); do \
	    signoff run -j $(JOBS) $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(JOBS) $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "== unit tests and antenna check"; cat build/logs/checks.log; \
	for config in $(OTHER_CONFIGS); do \
	    echo "== $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
