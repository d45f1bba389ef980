# ----------------------------------------------------------------------------
# Makefile: build, test and sweep the britia channel
# ----------------------------------------------------------------------------
#   make          the trim logic's d_cosim library (Verilator), the Verilog-A
#                 model (OpenVAF), the drawn cells' GDS and their extractions
#   make test     tcltest, then signoff run on every configuration in signoff/,
#                 each followed by its benches' seconds, then the pending list
#                 (what .ci/run calls)
#   make channel  the whole channel at typical, printing its figures
#   make sweep    channel, trim and modes over the four corners, recorded in runs/
#   make corners  every transistor bench over the four corners, in runs/
#   make crossed  the blocks' short benches over the crossed corners, in runs/crossed/
#   make mismatch the trim and headroom over 8 mismatch samples a corner, in runs/mismatch/
#   make schematic  corners and mismatch again with every drawn cell from its
#                 schematic, in runs/schematic/
#   make cells    each drawn cell's own bench over its corners and 8 samples,
#                 extracted in runs/cells/ and schematic in runs/cells/schematic/
#   make views    each row's schematic and extracted figures, runs/views.md
#   make trimsweep  the trim on the model over offsets across and beyond the reach, in runs/
#   make iip3     the model's two-tone IIP3 at every corner, runs/iip3.csv and .md
#   make hd3sweep the model's HD3 against output amplitude at typ, runs/hd3_sweep.*
#   make model    the Verilog-A model alone, build/britia_ana.osdi
#   make layout   the drawn cells' GDS, build/CELL.gds (the layout faults' build)
#   make extracted  the drawn cells' extractions reduced for the benches,
#                 build/CELL_reduced.spice, and the comparator's as extracted,
#                 build/extracted/britia_comp.spice
#   make plot     the drawn cells' pictures, doc/CELL_layout.png
#   make plots    the datasheet's curves from the benches, doc/*.png
SHELL := /bin/bash
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

COSIM := build/britia_sar_cosim.so
OSDI := build/britia_ana.osdi
RTL := rtl/britia_sar.sv rtl/britia_sar_cosim.v
GDS := build/britia_ota.gds
# cells drawn by layout/CELL.tcl, which writes the GDS named by CELL_GDS
DRAWN := britia_dac britia_comp britia_cmfb britia_bias britia_fb
DRAWN_GDS := $(DRAWN:%=build/%.gds)
# cells whose extraction the channel's benches simulate reduced
REDUCED := build/britia_ota_reduced.spice build/britia_dac_reduced.spice build/britia_cmfb_reduced.spice build/britia_bias_reduced.spice build/britia_fb_reduced.spice
COMP_EXTRACTED := build/extracted/britia_comp.spice
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all model test channel sweep corners crossed mismatch schematic cells views trimsweep iip3 hd3sweep layout extracted plot plots clean
all: $(COSIM) $(OSDI) $(GDS) $(REDUCED) $(DRAWN_GDS) $(COMP_EXTRACTED)

model: $(OSDI)

# ngspice's vlnggen script runs Verilator and names the library after the
# first argument that ends in .v (the wrapper); built in a folder of its own.
$(COSIM): $(RTL)
	rm -rf build/vlnggen && mkdir -p build/vlnggen
	cd build/vlnggen && ngspice vlnggen ../../rtl/britia_sar_cosim.v ../../rtl/britia_sar.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/vlnggen/britia_sar_cosim.so || { cat build/vlnggen/vlnggen.log; echo "make: vlnggen wrote no britia_sar_cosim.so"; exit 1; }
	cp build/vlnggen/britia_sar_cosim.so $@

$(OSDI): model/britia_ana.va
	mkdir -p build
	openvaf $< -o $@ > build/openvaf.log 2>&1 || { cat build/openvaf.log; exit 1; }

# Magic draws the OTA core in batch; KLayout then adds the EXTBlock that
# Magic leaves off rppd.
$(GDS): layout/britia_ota.tcl layout/common.tcl layout/extblock.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && OTA_GDS=britia_ota_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/britia_ota.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/britia_ota_magic.gds $@

# the other drawn cells, each in a folder of its own; a cell with no rppd
# passes through extblock.py unchanged
$(DRAWN_GDS): build/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	rm -rf build/layout-$* && mkdir -p build/layout-$*
	cd build/layout-$* && CELL_GDS=$*_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py --optional build/layout-$*/$*_magic.gds $@

# The benches simulate Magic's extraction reduced (parallel fingers as m
# copies, shorted dummies out, couplings under 0.1 fF to vss); signoff holds
# that netlist to the schematic and to Magic's capacitance. The DAC's units
# of one bit share every net, so each bit becomes one device of m units,
# whose one mismatch draw the kit scales by 1/sqrt(m): the spread of the
# bit's summed current, which is all the channel sees. Its own configuration
# simulates the whole extraction, unit by unit.
$(REDUCED): build/%_reduced.spice: build/%.gds layout/reduce.tcl spice/%.spice
	$(SIGNOFF) extract signoff/$*.toml $* > build/extract-$*.log 2>&1 || { cat build/extract-$*.log; exit 1; }
	tclsh layout/reduce.tcl build/extracted/$*.spice $@

# the comparator's extraction, for its symmetry check (tests/symmetry.test)
$(COMP_EXTRACTED): build/britia_comp.gds spice/britia_comp.spice
	$(SIGNOFF) extract signoff/britia_comp.toml britia_comp > build/extract-comp.log 2>&1 || { cat build/extract-comp.log; exit 1; }

layout: $(GDS) $(DRAWN_GDS)

extracted: $(REDUCED) $(COMP_EXTRACTED)

plot: $(GDS) $(DRAWN_GDS)
	@for gds in $(GDS) $(DRAWN_GDS); do \
	  $(PYTHON_EXE) layout/plot.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; \
	done

# Debian's gnuplot-nox (terminal pngcairo), installed when missing.
plots: all
	@command -v gnuplot > /dev/null || { \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get install -y -q gnuplot-nox || { apt-get update -q && apt-get install -y -q gnuplot-nox; }; }
	tclsh scripts/plots.tcl

test: all $(COMP_EXTRACTED)
	tclsh tests/all.tcl
	@set -o pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c -j $(JOBS) | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	  tclsh scripts/benchtime.tcl build/signoff/$$(basename $$c .toml) || exit 1; \
	done
	@echo "== signoff/pending (what is not met or not built yet)"
	@cat signoff/pending

channel: all
	$(SIGNOFF) sim signoff/britia.toml channel --corner typ

SHORT := ota_ol loop cmloop s1loop ff2loop headroom hd3 noise span railstart bias dac comp zt startup

sweep: all
	tclsh scripts/corners.tcl -jobs $(JOBS) channel trim modes

corners: all
	tclsh scripts/corners.tcl -jobs $(JOBS) $(SHORT) model channel trim modes

crossed: all
	tclsh scripts/corners.tcl -jobs $(JOBS) -config signoff/crossed/britia_crossed.toml -out runs/crossed $(SHORT)

mismatch: all
	tclsh scripts/corners.tcl -jobs $(JOBS) -samples 8 -out runs/mismatch trim headroom

schematic: all
	tclsh scripts/corners.tcl -jobs $(JOBS) -schematic -out runs/schematic $(SHORT) model channel trim modes
	tclsh scripts/corners.tcl -jobs $(JOBS) -schematic -samples 8 -out runs/schematic/mismatch trim headroom

OWN_BENCHES := ota:ota_alone dac:dac_alone comp:comp_alone cmfb:cmfb_alone bias:bias_alone fb:fb_alone

cells: all
	@set -e; for pair in $(OWN_BENCHES); do \
	  cell=$${pair%%:*}; bench=$${pair##*:}; \
	  tclsh scripts/corners.tcl -jobs $(JOBS) -samples 8 -config signoff/britia_$$cell.toml -out runs/cells $$bench; \
	  tclsh scripts/corners.tcl -jobs $(JOBS) -samples 8 -schematic -config signoff/britia_$$cell.toml -out runs/cells/schematic $$bench; \
	done

views:
	tclsh scripts/views.tcl

trimsweep: $(COSIM) $(OSDI)
	tclsh scripts/trimsweep.tcl

# Records on the model, each corner's parameters from the model bench there
iip3: all
	tclsh scripts/iip3.tcl

hd3sweep: all
	tclsh scripts/hd3sweep.tcl

clean:
	rm -rf build
