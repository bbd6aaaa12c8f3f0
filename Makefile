# knitpga build and checks

export PDK_ROOT ?= /opt/pdk
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export TMPDIR := /tmp
export TERM ?= xterm

# Python packages live in a virtual environment under build/, first on PATH, so the
# bench post scripts that signoff starts find them too.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv tools rtl layout layout-plot test signoff sim plots codes clean

all: rtl layout

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Stop early on a simulator older than the testbenches need: Icarus 12.0 or later, and Verilator
# 5.046 or later, the first with --no-sched-zero-delay.
tools:
	@check() { found=$$($$1 $$2 2>&1 | sed -n "s/^$$3 \([0-9][0-9.]*\).*/\1/p" | head -n 1); \
		if [ -z "$$found" ] || [ "$$(printf '%s\n' $$4 $$found | sort -V | head -n 1)" != "$$4" ]; then \
			echo "make: $$1 $$4 or later is needed, but $$(command -v $$1 || echo $$1) is $${found:-missing or unreadable}; put a newer one first on PATH" >&2; \
			exit 1; \
		fi; }; \
	check iverilog -V "Icarus Verilog version" 12.0; \
	check vvp -V "Icarus Verilog runtime version" 12.0; \
	check verilator --version "Verilator" 5.046

rtl: build/rtl/gain_ctrl.spice

build/rtl/gain_ctrl.json: rtl/gain_ctrl.sv rtl/synth.tcl
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) yosys -q -c rtl/synth.tcl -l build/rtl/synth.log

# Extract each mapped cell from the kit's layout, because the kit's SPICE netlists of the cells carry
# no junction or node capacitance and leave a flop's latch nodes nearly without charge.
build/rtl/gain_ctrl.spice: build/rtl/gain_ctrl.json scripts/netlist_spice.py scripts/extract_cells.tcl $(VENV)/ready
	rm -rf build/rtl/cells
	mkdir -p build/rtl/cells
	cells=$$($(PYTHON) scripts/netlist_spice.py $< gain_ctrl --list-cells) || exit 1; \
	cd build/rtl/cells && EXTRACT_CELLS="$$cells" EXTRACT_LIBRARY=$(CELL_LIBRARY)/mag \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/extract_cells.tcl < /dev/null > extract.log 2>&1 \
		|| { cat extract.log; exit 1; }
	$(PYTHON) scripts/netlist_spice.py $< gain_ctrl --library $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice \
		--extracted build/rtl/cells --output $@

# Draw each block in Magic's batch mode, its op-amp first, then the block around it. Each block's
# script writes its GDS and its LEF beside it in build/layout.
LAYOUT_BLOCKS := pga_stage1 pga_sk pga_vcm
layout: $(foreach block,$(LAYOUT_BLOCKS),build/layout/$(block).gds)

# magic_draw SCRIPT: run one layout script in build/layout, its log beside it
define magic_draw
cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$(1).tcl < /dev/null > $(1).log 2>&1 \
	|| { cat $(1).log; exit 1; }
endef

# draw_block BLOCK OPAMP: the rule that draws OPAMP, then BLOCK around it
define draw_block
build/layout/$(1).gds: layout/draw.tcl layout/$(2).tcl layout/$(1).tcl
	mkdir -p build/layout
	rm -f build/layout/$(2)* build/layout/$(1)*
	$$(call magic_draw,$(2))
	$$(call magic_draw,$(1))
	test -s $$@ && test -s build/layout/$(1).lef
endef

$(eval $(call draw_block,pga_stage1,opamp_s1))
$(eval $(call draw_block,pga_sk,opamp_sk))
$(eval $(call draw_block,pga_vcm,ota_vcm))

# Draw each block's layout picture for the README.
layout-plot: layout
	@for block in $(LAYOUT_BLOCKS); do \
		klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/$$block.gds -rd cell=$$block \
			-rd png=doc/layout_$$block.png -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
			|| exit 1; \
	done

test: tools rtl $(VENV)/ready
	$(PYTHON) -m pytest -v tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Run every configuration and print the open items; fail on any FAIL or ERROR.
signoff: tools rtl layout $(VENV)/ready
	@status=0; \
	for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || status=$$?; \
		echo "make: $$config took $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "make: open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

# Run one bench at one corner while you design, for example
# make sim BENCH=ac CORNER=tt SIM_FLAGS="--schematic --out /tmp/ac".
BENCH ?= ac
CORNER ?= tt
SIM_FLAGS ?=

sim: tools rtl layout $(VENV)/ready
	signoff sim signoff/knitpga.toml $(BENCH) --corner $(CORNER) $(SIM_FLAGS)

PLOTS_RUN := build/plots
PLOTS_LABEL := tt, three blocks extracted, signoff sim signoff/knitpga.toml codes noise thd function --corner tt

# Run the datasheet's benches at tt, then draw each plot from that run.
plots: doc/response.png rtl layout $(VENV)/ready
	signoff sim signoff/knitpga.toml codes noise thd function --corner tt -j 2 --out $(PLOTS_RUN)
	$(PYTHON) scripts/plot_codes.py $(PLOTS_RUN)/spec/codes/tt doc/response_codes.png --label "$(PLOTS_LABEL)"
	$(PYTHON) scripts/plot_noise.py $(PLOTS_RUN)/spec/noise/tt doc/noise.png --label "$(PLOTS_LABEL)"
	$(PYTHON) scripts/plot_thd.py $(PLOTS_RUN)/spec/thd/tt doc/thd_spectrum.png --label "$(PLOTS_LABEL)"
	$(PYTHON) scripts/plot_function.py $(PLOTS_RUN)/spec/function/tt doc/gain_steps.png --label "$(PLOTS_LABEL)"

# Record the upper corner at each gain code, at each corner.
codes: rtl layout $(VENV)/ready
	@for corner in tt slow_cold fast_hot fast_low; do \
		signoff sim signoff/knitpga.toml codes --corner $$corner --out build/codes/$$corner > build/codes.$$corner.log 2>&1 || { cat build/codes.$$corner.log; exit 1; }; \
		grep -h "upper corner with" build/codes/$$corner/spec/codes/$$corner/run.log | sed "s/^/$$corner: /"; \
	done

# The venv is order-only because a rebuilt venv must not ask for a sign-off run that is not there.
doc/response.png: scripts/plot_response.py | $(VENV)/ready
	$(PYTHON) scripts/plot_response.py build/signoff/knitpga/spec/ac $@ --label "three blocks extracted, signoff run signoff/knitpga.toml"

clean:
	rm -rf build

# Corner records
# The pairings that are no corner of the specification live in records/records.toml, which CI does
# not run. Set SIGNOFF_SIM_FLAGS=--schematic to run the records before stage 1 is drawn.
SIGNOFF_SIM_FLAGS ?=
RECORDS := records/records.toml
INTERFERER_CORNERS := tt,slow_cold,fast_hot,fast_low,fast_cold
INTERFERER_LEVELS := 200,300,400,500,600,700,800,900,1000
THD_TRIM_CORNERS := slow_cold,cross_slow
THD_TRIM_CODES := 3,7
CROSS_CORNERS := cross_slow,cross_fast,cross_fast_low,fast_cold,slow_hot
CROSS_BENCHES := ac stability function trim
comma := ,
RECORD_COMMAND = make $@$(if $(SIGNOFF_SIM_FLAGS), SIGNOFF_SIM_FLAGS=$(SIGNOFF_SIM_FLAGS))
RECORD_NETLIST = $(if $(findstring --schematic,$(SIGNOFF_SIM_FLAGS)),--schematic)

.PHONY: interferer cross thd-trim

RECORD_JOBS ?= 3

# Sweep the wanted level under the 2 MHz interferer at each corner, at the reset trim code and at
# the code that the trim bench picks there. The corners run side by side, RECORD_JOBS cores each.
# signoff sim exits with 1 on a missed row, which the record expects, so only 2 or more stops it.
interferer: rtl layout venv
	@rm -rf build/interferer; mkdir -p build/interferer; \
	start=$$(date +%s); pids=; \
	for corner in $(subst $(comma), ,$(INTERFERER_CORNERS)); do \
		( runs=build/interferer/$$corner; \
		signoff sim $(RECORDS) trim --corner $$corner $(SIGNOFF_SIM_FLAGS) --out $$runs/pick > $$runs.log 2>&1; [ $$? -le 1 ] || exit 2; \
		code=$$(sed -n 's/^trim_code = \([0-7]\)$$/\1/p' $$runs/pick/spec/trim/$$corner/command.log); \
		[ -n "$$code" ] || { echo "make: the trim bench printed no trim code at $$corner" >> $$runs.log; exit 2; }; \
		signoff sim $(RECORDS) interferer --corner $$corner --at level=$(INTERFERER_LEVELS) --at trim=$$(echo 3 $$code | tr ' ' '\n' | sort -u | paste -sd,) \
			-j $(RECORD_JOBS) $(SIGNOFF_SIM_FLAGS) --out $$runs/sweep >> $$runs.log 2>&1; [ $$? -le 1 ] || exit 2; \
		echo $$code > $$runs/sweep/trim_code ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(subst $(comma), ,$(INTERFERER_CORNERS)); do tail -n 3 build/interferer/$$corner.log; done; \
	[ $$status -eq 0 ] || { echo "make: an interferer run failed, see build/interferer/*.log"; exit 1; }; \
	$(PYTHON) scripts/record_interferer.py build/interferer doc/interferer_record.md \
		--config $(RECORDS) --corners $(INTERFERER_CORNERS) --command "$(RECORD_COMMAND)" $(RECORD_NETLIST) || exit 1; \
	echo "make: interferer took $$(( $$(date +%s) - start )) s"

# Run the 250 kHz THD record at the cold slow corners and at both trim codes (DR13).
thd-trim: rtl layout venv
	@start=$$(date +%s); \
	signoff sim $(RECORDS) thd_trim --corner $(THD_TRIM_CORNERS) --at trim=$(THD_TRIM_CODES) -j $(RECORD_JOBS) \
		$(SIGNOFF_SIM_FLAGS) --out build/thd_trim || exit 1; \
	$(PYTHON) scripts/record_thd_trim.py build/thd_trim/spec/thd_trim doc/thd_trim_record.md \
		--config $(RECORDS) --corners $(THD_TRIM_CORNERS) --command "$(RECORD_COMMAND)" $(RECORD_NETLIST) || exit 1; \
	echo "make: thd-trim took $$(( $$(date +%s) - start )) s"

# Run each block's shortest bench and the trim search at every crossing, each crossing in its own
# run (RECORD_JOBS cores each), so that every row line names one crossing. signoff sim exits with 1
# on a missed row, which this record expects, so the record script checks instead that every row
# printed its verdict. A status of 2 or more stops here.
cross: rtl layout venv
	@rm -rf build/cross; mkdir -p build/cross; \
	start=$$(date +%s); \
	for corner in $(subst $(comma), ,$(CROSS_CORNERS)); do \
		{ signoff sim $(RECORDS) $(CROSS_BENCHES) --corner $$corner --samples 0 -j $(RECORD_JOBS) $(SIGNOFF_SIM_FLAGS) \
			--out build/cross/$$corner > build/cross/$$corner.log 2>&1; echo $$? > build/cross/$$corner.status; } & \
	done; \
	wait; \
	for corner in $(subst $(comma), ,$(CROSS_CORNERS)); do \
		cat build/cross/$$corner.log; \
		[ "$$(cat build/cross/$$corner.status)" -le 1 ] || exit 2; \
	done; \
	$(PYTHON) scripts/record_cross.py doc/cross_record.md $(patsubst %,build/cross/%.log,$(subst $(comma), ,$(CROSS_CORNERS))) \
		--runs build/cross --config $(RECORDS) --corners $(CROSS_CORNERS) --command "$(RECORD_COMMAND)" $(RECORD_NETLIST) || exit 1; \
	echo "make: cross took $$(( $$(date +%s) - start )) s"

.PHONY: flow

# Take gain_ctrl through the OpenROAD flow alone, into build/flow.
flow:
	@start=$$(date +%s); \
	scripts/flow.sh build/flow || exit 1; \
	echo "make: flow took $$(( $$(date +%s) - start )) s"

MODEL_CORNERS := tt,slow_cold,fast_hot,fast_low

.PHONY: model-record

# Fit the model at each corner through its bench, one corner at a time, then run the baseband record.
model-record: tools rtl layout venv
	@rm -rf build/model_record; mkdir -p build/model_record; \
	start=$$(date +%s); \
	for corner in $(subst $(comma), ,$(MODEL_CORNERS)); do \
		signoff sim signoff/knitpga.toml model --corner $$corner --out build/model_record/$$corner \
			> build/model_record/$$corner.log 2>&1 || { cat build/model_record/$$corner.log; exit 1; }; \
		grep -h "^row model_gain" build/model_record/$$corner.log; \
	done; \
	$(PYTHON) scripts/record_model.py build/model_record doc/model_record.md doc/model_record.png \
		--config signoff/knitpga.toml --corners $(MODEL_CORNERS) --command "make model-record" || exit 1; \
	echo "make: model-record took $$(( $$(date +%s) - start )) s"

PSRR_CORNERS := tt,slow_cold,fast_hot,fast_low
MISMATCH_CORNERS := slow_cold,fast_hot
MISMATCH_SAMPLES := 30
SIM_JOBS ?= 2

.PHONY: psrr stability-mismatch

# Run the supply-rejection deck at each corner, then write its record and plot.
psrr: rtl layout venv
	@rm -rf build/psrr; mkdir -p build; \
	start=$$(date +%s); \
	signoff sim signoff/knitpga.toml psrr --corner $(PSRR_CORNERS) --samples 0 -j $(SIM_JOBS) $(SIGNOFF_SIM_FLAGS) \
		--out build/psrr > build/psrr.log 2>&1; status=$$?; \
	grep -h "^psrr " build/psrr.log; \
	[ $$status -le 1 ] || { cat build/psrr.log; exit 2; }; \
	$(PYTHON) scripts/record_psrr.py build/psrr/spec/psrr doc/psrr_record.md doc/psrr.png \
		--config signoff/knitpga.toml --corners $(PSRR_CORNERS) --command "$(RECORD_COMMAND)" $(RECORD_NETLIST) || exit 1; \
	echo "make: psrr took $$(( $$(date +%s) - start )) s"

# Run the stability bench's mismatch samples at the outer corners. Each corner gets a run of its
# own, because a run over several corners can take its samples at more of them than were asked
# for; the record script checks that each run holds exactly its own corner's samples.
stability-mismatch: rtl layout venv
	@rm -rf build/stability_mismatch; mkdir -p build/stability_mismatch; \
	start=$$(date +%s); \
	for corner in $(subst $(comma), ,$(MISMATCH_CORNERS)); do \
		signoff sim signoff/knitpga.toml stability --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(SIM_JOBS) \
			$(SIGNOFF_SIM_FLAGS) --out build/stability_mismatch/$$corner > build/stability_mismatch/$$corner.log 2>&1; \
		status=$$?; \
		grep -h "^stability " build/stability_mismatch/$$corner.log; \
		[ $$status -le 1 ] || { cat build/stability_mismatch/$$corner.log; exit 2; }; \
	done; \
	$(PYTHON) scripts/record_stability_mismatch.py build/stability_mismatch doc/stability_mismatch_record.md \
		--samples $(MISMATCH_SAMPLES) --config signoff/knitpga.toml --corners $(MISMATCH_CORNERS) \
		--command "$(RECORD_COMMAND)" $(RECORD_NETLIST) || exit 1; \
	echo "make: stability-mismatch took $$(( $$(date +%s) - start )) s"

EXTRACTION_BENCHES := ac noise thd power stability
EXTRACTION_CORNERS := tt,slow_cold,fast_hot,fast_low

.PHONY: extraction-record

# Run the chain's main benches twice, with the drawn blocks extracted and with every block from its
# schematic, and set their figures side by side.
extraction-record: rtl layout venv
	@rm -rf build/extraction; mkdir -p build/extraction; \
	start=$$(date +%s); \
	for netlist in extracted schematic; do \
		flags=$$([ $$netlist = schematic ] && echo --schematic); \
		signoff sim signoff/knitpga.toml $(EXTRACTION_BENCHES) --corner $(EXTRACTION_CORNERS) --samples 0 \
			-j $(SIM_JOBS) $$flags --out build/extraction/$$netlist > build/extraction/$$netlist.log 2>&1; \
		status=$$?; \
		[ $$status -le 1 ] || { cat build/extraction/$$netlist.log; exit 2; }; \
	done; \
	$(PYTHON) scripts/record_extraction.py build/extraction/extracted build/extraction/schematic \
		doc/extraction_record.md --config signoff/knitpga.toml --corners $(EXTRACTION_CORNERS) \
		--command "make extraction-record" || exit 1; \
	echo "make: extraction-record took $$(( $$(date +%s) - start )) s"
