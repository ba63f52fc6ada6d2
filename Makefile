# ==============================================================================
# Makefile -- LINEXA builds, benches and tests
# ==============================================================================
SIGNOFF ?= signoff
comma   := ,
PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIG  := signoff/linexa.toml
CORNER  ?= tt
JOBS    ?= 8
BENCHES := trim span expo noise psrr power channel loops startup supply_square code_step model
DIGITAL := logic reset
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all channel check test cases synth layout pictures crossings flow records plots datasheet-records trim-record logic-power $(BENCHES) $(DIGITAL) clean

all: synth cosim layout

# ------------------------------------------------------------------------------
# Synthesis of the calibration logic to sky130_fd_sc_hd
# ------------------------------------------------------------------------------
LIBERTY       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SYNTH_NETLIST := build/synth/linexa_cal.v

synth: $(SYNTH_NETLIST)

$(SYNTH_NETLIST): rtl/linexa_cal.sv synth/linexa_cal.tcl
	rm -f $@
	mkdir -p $(@D)
	LIBERTY=$(LIBERTY) NETLIST=$@ yosys -q -l $(@D)/yosys.log -c synth/linexa_cal.tcl > /dev/null

include tools/cosim.mk

# ------------------------------------------------------------------------------
# Layout of the drawn blocks, one Magic script each
# ------------------------------------------------------------------------------
# Magic exits 0 when a script stops half way, so the GDS itself is the check.
# Each block is drawn in an empty folder, because Magic's load would read a
# .mag left by an earlier build and paint over it.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > ../$*.log 2>&1
	test -s build/layout/$*/$*.gds || { cat build/layout/$*.log; exit 1; }
	mv build/layout/$*/$*.gds $@

# Pictures of the drawn blocks for the datasheet, written by hand after a change
pictures: $(LAYOUTS)
	for gds in $(LAYOUTS); do \
	    $(PYTHON_EXE) tools/layout_png.py $$gds doc/layout_$$(basename $$gds .gds).png || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job: the whole channel at typical
# ------------------------------------------------------------------------------
channel: synth cosim layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0

# ------------------------------------------------------------------------------
# One bench at one corner, for example: make loops CORNER=ss_cold
# ------------------------------------------------------------------------------
$(filter-out channel,$(BENCHES)): cosim layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# The logic bench and the reset test have no corners
$(DIGITAL): synth
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# ------------------------------------------------------------------------------
# Crossings of the ranges, outside CI, one bench a block
# ------------------------------------------------------------------------------
CROSSINGS      := ss_cold,ff_hot_low,tt_rhigh_clow,tt_rlow_chigh
CROSSING_BENCH := expo span band loops trim startup

crossings: cosim layout
	for bench in $(CROSSING_BENCH); do \
	    $(SIGNOFF) sim bench/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	        --out build/crossings/$$bench || exit 1; \
	done

# ------------------------------------------------------------------------------
# Calibration logic through the stock OpenROAD flow, into build/flow
# ------------------------------------------------------------------------------
flow:
	flow/run.sh

# ------------------------------------------------------------------------------
# Model records, outside CI
# ------------------------------------------------------------------------------
# One records run a corner, about two CPU minutes each; run with -j 2 at most,
# for example: make -j 2 records, or make records RECORD_CORNERS=tt. A failed
# run is written into its tables, and tools/records.py then exits non-zero.
RECORD_CORNERS ?= tt ss_cold ff_hot

records: $(addprefix records-,$(RECORD_CORNERS))
	$(PYTHON) tools/records.py $(RECORD_CORNERS)

records-%: layout
	mkdir -p build/records
	-$(SIGNOFF) sim bench/records.toml records --corner $* --samples 0 --out build/records/$* > build/records/$*.log 2>&1

# Power by block and compression for the datasheet, outside CI. The
# compression bench runs about 19 CPU minutes a corner.
SHEET_RECORDS      := power_split compression
SHEET_CORNERS      := tt ss_cold ff_hot
ABOUT_power_split  := supply power of each block at code 15, calibration idle
ABOUT_compression  := input peak of a 0.1 dB gain change at codes 0, 8 and 15, DAC at code 32
NETLIST_KIND       := expo_gm, ib_dac and gain_stage extracted (capacitance only), the other blocks as schematics

datasheet-records: $(addprefix record-,$(SHEET_RECORDS))

record-%: layout
	$(SIGNOFF) sim bench/records.toml $* --corner $(subst $(eval) ,$(comma),$(SHEET_CORNERS)) --samples 0 -j 3 --out build/records/$*
	$(PYTHON) tools/bench_record.py $* $(addprefix build/records/$*/spec/$*/,$(SHEET_CORNERS)) --about "$(ABOUT_$*)" \
	    --source "signoff sim bench/records.toml $* on commit $$(git rev-parse --short HEAD); $(NETLIST_KIND)" --out doc/records/$*.txt

# Gain before and after calibration, from the trim runs of the last
# signoff run of the channel (make test)
trim-record:
	$(PYTHON) tools/plot_trim.py build/signoff/linexa/spec/trim --table doc/records/trim.txt --picture doc/trim.png \
	    --source "signoff run signoff/linexa.toml on commit $(RUN_COMMIT); $(NETLIST_KIND)"

# Power of the routed logic at typical, from the last signoff run's flow.
# RUN_COMMIT names the commit of that run.
FLOW_RUN   := build/signoff/linexa/spec/flow/tt/orfs/results/sky130hd/linexa_cal/base
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
logic-power:
	FLOW_LIBERTY=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	FLOW_RESULTS=$(FLOW_RUN) FLOW_SDC=flow/linexa_cal.sdc \
	    openroad -no_init -exit flow/power.tcl > build/logic_power.log 2>&1 || { cat build/logic_power.log; exit 1; }
	{ echo "# logic_power.txt -- routed calibration logic at tt, 1.8 V, 25 C"; \
	  echo "# Generated by make logic-power from the flow of signoff run signoff/linexa.toml on commit $(RUN_COMMIT)."; \
	  sed -n '/^Group/,/^Total/p' build/logic_power.log; } > doc/records/logic_power.txt
	grep -q '^Total' doc/records/logic_power.txt

# Pictures of the records, drawn with matplotlib
plots:
	$(PYTHON) tools/plot_records.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
cases:
	$(PYTHON) tests/make_cases.py

check:
	$(PYTHON) -m unittest discover -s tests -t .

test: check synth cosim layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
