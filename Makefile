# odisweep-dac: logic build, unit tests, benches and sign-off

SHELL := bash
CONFIG := signoff/odisweep.toml
ARRAY_CONFIG := signoff/dynamic_dac_array.toml
RING_CONFIG := signoff/ring_dco.toml

include rtl/rtl.mk

.PHONY: all packages test unit signoff sweep flow ring-corners crossed-corners time-step plot clean layout \
	extract ring-extraction layout-plot spectra datasheet-plots datasheet

all: rtl

# Debian packages for the tests, benches and CI, installed when missing: tcl (tclsh, tcltest),
# tcllib, make, time (/usr/bin/time for CI and the OpenROAD flow), patch (the faults) and
# gnuplot (the plots). A comma lists alternatives, of which the first is installed. The kit,
# ngspice, Icarus, KLayout, OpenROAD, Magic and signoff are not Debian packages and come with
# the machine.
PACKAGES := tcl tcllib make time patch gnuplot-nox,gnuplot-qt,gnuplot-x11

# apt-get needs root, as in CI. With everything present nothing runs, not even apt-get update.
packages:
	@missing=""; \
	for entry in $(PACKAGES); do \
		dpkg-query -W -f='$${db:Status-Abbrev}\n' $${entry//,/ } 2>/dev/null | grep -q '^ii' \
			|| missing="$$missing $${entry%%,*}"; \
	done; \
	if [ -n "$$missing" ]; then \
		echo "packages: installing$$missing"; \
		if [ "$$(id -u)" != 0 ]; then \
			echo "packages: apt-get needs root, run 'make packages' as root"; \
			exit 1; \
		fi; \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get update -qq && apt-get install -y -qq --no-install-recommends $$missing > /dev/null; \
	fi

# What CI runs
test: packages rtl unit signoff

unit: packages rtl
	tclsh tests/all.tcl

# One job for each bench run, so every run starts at once and the cores are shared alike,
# because the nine-code and sweep runs are the longest. The array's and the ring's own
# configurations run beside it, and any one failing fails the target.
signoff: rtl extract
	@mkdir -p build
	status=0; \
	signoff run $(ARRAY_CONFIG) > build/array_signoff.log 2>&1 & array=$$!; \
	signoff run $(RING_CONFIG) > build/ring_signoff.log 2>&1 & ring=$$!; \
	signoff run -j 40 $(CONFIG) || status=1; \
	wait $$array || status=1; \
	wait $$ring || status=1; \
	cat build/array_signoff.log build/ring_signoff.log; \
	exit $$status

# Whole circuit at tt, with its step frequencies
sweep: packages rtl extract
	signoff sim $(CONFIG) sweep --corner tt --out build/sweep
	@grep -h "^step at\|^f_\|^slope\|^power\|^startup" build/sweep/spec/sweep/tt/command.log

# OpenROAD flow on the DDS, timed at the slow and fast Liberty corners
flow:
	signoff sim $(CONFIG) flow --out build/flow

# Plot of the last make sweep
plot: packages
	tclsh tcl/plot_sweep.tcl build/sweep/spec/sweep/tt/sweep.dat doc/sweep_tt.png

# Carrier and code spectra of the M = 2048 triangle, from the model's tables at tt and the
# model-first codes, with plots in doc/
SPECTRA := build/spectra
spectra: packages rtl extract $(RTL_BUILD)/triangle.vvp
	signoff sim $(CONFIG) model_tables --corner tt --out $(SPECTRA)/tables
	tclsh tcl/spectra.tcl $(SPECTRA)/tables/spec/model_tables/tt $(SPECTRA) doc 2048

$(RTL_BUILD)/triangle.vvp: model/triangle_bench.sv model/odisweep_model.sv rtl/subcarrier_dds.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s triangle_bench -o $@ $^

# Datasheet plots from the nine-code and trim runs of a sign-off run folder, and the name of
# that run for their titles and the datasheet
SIGNOFF_RUNS ?= build/signoff
RUN ?= $(SIGNOFF_RUNS)/odisweep
RUN_NAME ?= the sign-off run in $(SIGNOFF_RUNS)
datasheet-plots: packages
	tclsh tcl/plot_codes.tcl $(RUN) doc/codes_corners.png "$(RUN_NAME)"
	tclsh tcl/plot_static.tcl $(RUN) doc/static_corners.png "$(RUN_NAME)"

# Datasheet from the template and a whole sign-off run (both configurations)
datasheet:
	tclsh tcl/datasheet.tcl doc/datasheet.in $(SIGNOFF_RUNS) "$(RUN_NAME)" > doc/datasheet.md.new
	mv doc/datasheet.md.new doc/datasheet.md

# Ring bench at all five corners, recorded in doc/ring_corners.md
ring-corners: extract
	signoff sim $(CONFIG) ring --out build/ring
	tclsh tcl/ring_table.tcl build/ring/spec/ring > doc/ring_corners.md

# Ring bench on the schematic, signoff's netlist, the own extraction and Magic's netlist with
# pre_layout=1, and dac_block with the unit array at both pre_layout settings, recorded in
# doc/ring_extraction.md (outside CI)
RING_EXTRACTION := build/ring_extraction
EXTRACTION_CONFIG := bench/ring_extraction.toml
ring-extraction: extract
	@mkdir -p $(RING_EXTRACTION)
	tclsh layout/own_extraction.tcl dynamic_dac_array -config $(ARRAY_CONFIG) > $(RING_EXTRACTION)/array.log
	signoff sim -j 2 $(EXTRACTION_CONFIG) ring --corner tt,ss_cold --schematic --out $(RING_EXTRACTION)/schematic
	signoff sim -j 2 $(EXTRACTION_CONFIG) ring --corner tt,ss_cold -D ring_netlist= --out $(RING_EXTRACTION)/signoff
	signoff sim -j 2 $(EXTRACTION_CONFIG) ring --corner tt,ss_cold --out $(RING_EXTRACTION)/own
	signoff sim -j 2 $(EXTRACTION_CONFIG) ring --corner tt,ss_cold -D ring_netlist=build/own/ring_dco_kept.spice \
		--out $(RING_EXTRACTION)/kept
	signoff sim $(EXTRACTION_CONFIG) dac_block --corner tt --out $(RING_EXTRACTION)/array_signoff
	signoff sim $(EXTRACTION_CONFIG) dac_block --corner tt -D array_netlist=build/own/dynamic_dac_array_kept.spice \
		--out $(RING_EXTRACTION)/array_kept
	tclsh tcl/ring_extraction_table.tcl $(RING_EXTRACTION) build/magic/ring_dco.spice build/own/ring_dco.spice \
		> doc/ring_extraction.md.new
	mv doc/ring_extraction.md.new doc/ring_extraction.md

# Each block's shortest bench at the crossed corners, recorded in doc/crossed_corners.md
# (outside CI)
CROSSED := build/crossed
crossed-corners: rtl extract
	for bench in ring static_bias static_step dac_block dds_block model_range; do \
		signoff sim -j 4 bench/crossed_corners.toml $$bench --out $(CROSSED)/$$bench || exit 1; \
	done
	tclsh tcl/crossed_table.tcl $(CROSSED) > doc/crossed_corners.md.new
	mv doc/crossed_corners.md.new doc/crossed_corners.md

# Time-step and settling study at the corners, recorded in doc/time_step.md (outside CI,
# about 70 minutes and 90 CPU-minutes with two runs at once)
TIME_STEP := build/time_step
time-step: rtl extract
	signoff sim -j 2 bench/time_step.toml time_step --corner tt,ss_cold,ff_hot --out $(TIME_STEP)/ring
	signoff sim -j 1 bench/time_step.toml whole_step --corner tt --out $(TIME_STEP)/whole
	signoff sim -j 2 bench/time_step.toml dds_block --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out $(TIME_STEP)/dds
	signoff sim -j 2 bench/time_step.toml settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out $(TIME_STEP)/settle
	tclsh tcl/time_step_table.tcl $(TIME_STEP) > doc/time_step.md.new
	mv doc/time_step.md.new doc/time_step.md

# Unit array and ring GDS from the kit's PCells, remade on every call because it takes seconds
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
ARRAY_GDS := build/layout/dynamic_dac_array.gds
RING_GDS := build/layout/ring_dco.gds

layout:
	@mkdir -p $(dir $(ARRAY_GDS))
	$(KLAYOUT) -r layout/dynamic_dac_array.py -rd output=$(ARRAY_GDS)
	$(KLAYOUT) -r layout/ring_dco.py -rd output=$(RING_GDS)

# The ring's own extraction (build/own) from the GDS just drawn, read by its extracted keys.
# The array keeps signoff's extraction, because its long devices barely move with the
# kit's device allowance.
extract: layout
	tclsh layout/own_extraction.tcl ring_dco N1 N2 N3 ISO1 AC OUTGATE TOP

# Pictures of the unit array and the ring in doc/
layout-plot: layout
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=$(ARRAY_GDS) -rd output=doc/dynamic_dac_array.png \
		-rd width=800 -rd height=780
	$(KLAYOUT) -r layout/plot_layout.py -rd gds=$(RING_GDS) -rd output=doc/ring_dco.png

clean:
	rm -rf build
