# ----------------------------------------------------------------------
# Makefile  netlists, tests and sign-off of autumn-preamp
# ----------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := bias_mirror amp_input amp_output trim_dac feedback_network
CHOPPED  := chopper chop_driver
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CHOPPED:%=build/netlist/%.spice)
DRAWN    := $(CELLS)
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
JOBS     ?= 4

# xschem exits 1 with no netlist when HOME has no .xschem folder, and
# drops runs that start together unless undo is kept in memory
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set top_is_subckt 1; set undo_type memory'
MAGIC    := magic -dnull -noconsole \
            -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout pictures plots schematics check-schematics test typical sim crossings trim-yield mismatch-200 trim-drift output-range cmrr-bias plate-check margin-crossings pair-op op-point clean

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# the layout pictures in doc/
pictures: layout
	$(KLAYOUT_PYTHON) layout/pictures.py

# the datasheet's plots, from the benches that they show, and the layouts
plots: netlist layout
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) plots/plots.py -j $(JOBS)

# each script draws its cell and writes CELL.gds in the folder it runs in
build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) ../../$< </dev/null > $*.log 2>&1 || { tail -20 $*.log >&2; exit 1; }
	@test -s $@ || { echo "layout of $* was not written, see $(@D)/$*.log" >&2; exit 1; }

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && $(XSCHEM) -o ../$(@D) -N $(@F) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is incomplete" >&2; rm -f $@; exit 1; }
	@sed -i '/^\*\* sch_path:/d' $@

# chop_clock compiled for d_cosim, read by benches/chop_clock_cosim.inc
build/rtl/chop_clock.vvp: rtl/chop_clock_cosim.sv rtl/chop_clock.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# cells typed out by a script each, the others drawn in xschem
TYPED    := trim_dac feedback_network chopper chop_driver

schematics:
	for cell in $(TYPED); do $(PYTHON) cells/$$cell.py || exit 1; done

# the committed sheets must be what their scripts write
check-schematics:
	@rm -rf build/sheets
	for cell in $(TYPED); do \
	  $(PYTHON) cells/$$cell.py build/sheets || exit 1; \
	  for file in build/sheets/$$cell.*; do \
	    cmp -s $$file cells/$$(basename $$file) || { echo "cells/$$(basename $$file) differs from cells/$$cell.py" >&2; exit 1; }; \
	  done; \
	done

# amp_input's extracted netlist, read by tests/test_drain_symmetry.py
build/extracted/amp_input.spice: build/layout/amp_input.gds build/netlist/amp_input.spice
	signoff extract signoff/core.toml amp_input --out build/signoff/extract
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }

# amp_output's extraction without the metal3-to-metal4 overlap that Magic
# adds under Cc's plates, read by checks/plate.toml
build/extracted/amp_output.spice: build/layout/amp_output.gds build/netlist/amp_output.spice
	signoff extract signoff/core.toml amp_output --out build/signoff/extract
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }

build/extracted/amp_output_plate.spice: build/extracted/amp_output.spice
	awk '/^C/ && (($$2 == "x" && $$3 == "vout") || ($$2 == "vout" && $$3 == "x")) { dropped++; next } \
	     { print } END { if (dropped != 1) { print "found " dropped + 0 " x-vout couplings, not 1" > "/dev/stderr"; exit 1 } }' \
	  $< > $@.tmp && mv $@.tmp $@

# the loop figures at the sign-off corners with Cc at its model's value
plate-check: build/extracted/amp_output_plate.spice
	signoff sim checks/plate.toml openloop unity_loop channel_loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	  -j $(JOBS) --out build/plate-check/run > build/plate-check.log 2>&1 || { tail -5 build/plate-check.log; exit 1; }
	cat build/plate-check/run/spec/table.md

test: check-schematics netlist layout build/extracted/amp_input.spice build/rtl/chop_clock.vvp
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  table=build/signoff/$$(basename $$config .toml)/spec/table.md; \
	  echo; echo "$$table:"; cat $$table || exit 1; \
	done
	@echo; echo "signoff/pending:"; cat signoff/pending

typical: netlist
	for bench in openloop unity_loop channel_loop noise power channel trim; do \
	  signoff sim signoff/preamp.toml $$bench --corner tt || exit 1; \
	done

# one bench at one corner, for example BENCH=openloop CORNER=ss_cold
BENCH  ?= openloop
CORNER ?= tt
sim: netlist layout
	signoff sim signoff/preamp.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the corners that CI leaves out
CROSSINGS := ff_1v62_hot_low,ss_1v62_cold_low,ff_1v98_cold_high,fs_1v62_hot_high,fs_1v98_hot_low,fs_1v98_cold_low,sf_1v62_hot_high,sf_1v98_hot_low,sf_1v98_cold_low
crossings: netlist layout
	signoff sim crossings/crossings.toml openloop unity_loop channel_loop noise channel model \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings
	cat build/signoff/crossings/spec/table.md

# the unity-gain loops and the UGB at tt and ss over supply and temperature
MARGINS := tt_1v62_cold,tt_1v62_hot,tt_1v98_cold,tt_1v98_hot,ss_1v98_cold_high,ss_1v98_hot_high
margin-crossings: netlist layout
	signoff sim crossings/crossings.toml openloop unity_loop unity_source --corner $(MARGINS) \
	  -j $(JOBS) --out build/margin-crossings/static > build/margin-crossings.log 2>&1 || { tail -5 build/margin-crossings.log; exit 1; }
	signoff sim checks/chopped_checks.toml chopped_loop --corner $(MARGINS) \
	  -j $(JOBS) --out build/margin-crossings/chopped >> build/margin-crossings.log 2>&1 || { tail -5 build/margin-crossings.log; exit 1; }
	cat build/margin-crossings/static/spec/table.md build/margin-crossings/chopped/spec/table.md

# the model's parameters at tt, and 10,000 modelled parts trimmed
trim-yield: netlist layout
	signoff sim signoff/preamp.toml model --corner tt --out build/trim-yield/run
	$(PYTHON) -m preamp.trim_yield build/trim-yield/run/spec/model/tt/model.json \
	  --parts 10000 --seed 1 --histogram build/trim-yield/histogram.csv | tee build/trim-yield/summary.txt

# the trim bench on transistors over 200 mismatch seeds at tt
mismatch-200: netlist layout
	signoff sim signoff/preamp.toml trim --corner tt --samples 200 -j $(JOBS) \
	  --out build/mismatch-200/run > build/mismatch-200.log 2>&1 || { tail -5 build/mismatch-200.log; exit 1; }
	$(PYTHON) -m preamp.samples build/mismatch-200/run/spec/trim | tee build/mismatch-200/summary.txt

# CMRR and the model's common-mode split at tt over the bench current's
# tolerance of 20%
cmrr-bias: netlist layout
	signoff sim signoff/preamp.toml openloop model --corner tt --at ibias=4u,5u,6u \
	  -j $(JOBS) --out build/cmrr-bias/run > build/cmrr-bias.log 2>&1 || { tail -5 build/cmrr-bias.log; exit 1; }
	cd build/cmrr-bias/run/spec/model && grep -E '^(cmrr_db|cm_[a-z]+_ns|out1_load_a_mv|tail_g_ns) ' */command.log

# one pair device at ss, 1.62 V and 0 C, the headroom check made before sizing
pair-op:
	@mkdir -p build/checks
	sed 's#@PDK_ROOT@#$(PDK_ROOT)#' checks/pair_op.sp > build/checks/pair_op.sp
	cd build/checks && ngspice -b pair_op.sp | grep -E '^(source_v|vsg_v|tail_vsd_v|@m)'

# the channel at rest at tt, with the main devices' small-signal figures
op-point: netlist
	@mkdir -p build/checks
	sed 's#@PDK_ROOT@#$(PDK_ROOT)#' checks/op_point.sp > build/checks/op_point.sp
	cd build/checks && ngspice -b op_point.sp | sed -n '/^v(vout)/,$$p'

# incremental gain over the output swing at the five sign-off corners and
# the crossings, with its plot in doc/output_range.png
output-range: netlist layout
	@mkdir -p build/output-range
	signoff sim checks/checks.toml output_range --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,$(CROSSINGS) \
	  -j $(JOBS) --out build/output-range/run > build/output-range/run.log 2>&1 || { tail -5 build/output-range/run.log; exit 1; }
	$(PYTHON) plots/output_range.py build/output-range/run/spec/output_range --plot doc/output_range.png

# The trim bench's 20 seeds at tt, each trimmed at 27 C and 1.8 V and read
# with its code held at 0 and 70 C and at 1.62 and 1.98 V, then the nominal
# part trimmed at fs, 1.62 V, high passives and 27 C. The trim bench's own
# run shows that the drift runs hold the same parts.
trim-drift: netlist layout
	@mkdir -p build/trim-drift
	signoff sim signoff/preamp.toml trim --corner tt --samples 20 -j $(JOBS) \
	  --out build/trim-drift/trim > build/trim-drift/trim.log 2>&1 || { tail -5 build/trim-drift/trim.log; exit 1; }
	signoff sim records/drift.toml drift --corner tt --samples 20 -j $(JOBS) \
	  --out build/trim-drift/parts > build/trim-drift/parts.log 2>&1 || { tail -5 build/trim-drift/parts.log; exit 1; }
	signoff sim records/drift.toml drift --corner fs_1v62_27_high \
	  --out build/trim-drift/nominal > build/trim-drift/nominal.log 2>&1 || { tail -5 build/trim-drift/nominal.log; exit 1; }
	$(PYTHON) -m preamp.drift build/trim-drift/parts/spec/drift --trim build/trim-drift/trim/spec/trim \
	  > build/trim-drift/parts.txt
	$(PYTHON) -m preamp.drift build/trim-drift/nominal/spec/drift > build/trim-drift/nominal.txt
	@echo "20 seeds at tt, trimmed at 27 C and 1.8 V:"; cat build/trim-drift/parts.txt
	@echo; echo "nominal part, trimmed at fs, 1.62 V, high passives, 27 C:"; cat build/trim-drift/nominal.txt

clean:
	rm -rf build
