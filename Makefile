# taisamp build

PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
BUILD := build
CELLS := front_sampler sar_switches phase_gen cdac comparator cm_short decap
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists
all: build

# netlist each leaf cell as a subcircuit
netlists: $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* failed"; rm -f $@; exit 1; }

# co-simulated logic for d_cosim, built by Verilator through vlnggen
RTL := rtl/sar_ctrl.sv rtl/taisamp_logic.sv rtl/taisamp_cosim.sv
.PHONY: cosim
cosim: $(BUILD)/cosim/taisamp_cosim.so

# vlnggen names its output after a .v file, so with .sv sources it writes
# a hidden '.so' that is renamed here; logic.inc relies on the port order
$(BUILD)/cosim/taisamp_cosim.so: $(RTL)
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@
	@grep -h VL_DATA $(BUILD)/cosim/_obj_dir/inputs.h $(BUILD)/cosim/_obj_dir/outputs.h | tr -d ' ' > $(BUILD)/cosim/ports.txt
	@printf 'VL_DATA(8,logic_in,7,0)\nVL_DATA(8,dout,7,0)\nVL_DATA(,control_n,29,0)\n' | cmp -s - $(BUILD)/cosim/ports.txt || { echo "unexpected d_cosim port order:"; cat $(BUILD)/cosim/ports.txt; rm -f $@; exit 1; }

# logic on the kit's typical standard cells, failing on a latch, an
# unmapped cell or a bad net
.PHONY: synth
synth:
	@mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/yosys.log -c flow/synth.tcl

# bench inputs
$(BUILD)/bench/staircase_input.inc: bench/make_staircase.py
	@mkdir -p $(BUILD)/bench
	$(PYTHON) bench/make_staircase.py $@

.PHONY: build
build: netlists cosim layout $(BUILD)/bench/staircase_input.inc $(BUILD)/bench/testmode_input.inc

# drawn cells, each from its own Magic script run in a folder of its own;
# the script writes CELL.gds there
LAYOUTS := front_sampler sar_switches comparator
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: $(patsubst %,$(BUILD)/layout/%.gds,$(LAYOUTS))

$(BUILD)/layout/%.gds: layout/%.tcl
	@rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@! grep -n '^Error\|invalid command\|can.t read' $(BUILD)/layout/$*/magic.log || { echo "magic script of $* failed"; exit 1; }
	@test -s $(BUILD)/layout/$*/$*.gds || { echo "magic wrote no $*.gds"; tail -20 $(BUILD)/layout/$*/magic.log; exit 1; }
	cp $(BUILD)/layout/$*/$*.gds $@

# the comparator's rppd needs EXTBlock, which Magic leaves out of its GDS
$(BUILD)/layout/comparator.gds: layout/comparator.tcl layout/add_extblock.py
	@rm -rf $(BUILD)/layout/comparator && mkdir -p $(BUILD)/layout/comparator
	cd $(BUILD)/layout/comparator && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@! grep -n '^Error\|invalid command\|can.t read' $(BUILD)/layout/comparator/magic.log || { echo "magic script of comparator failed"; exit 1; }
	@test -s $(BUILD)/layout/comparator/comparator.gds || { echo "magic wrote no comparator.gds"; tail -20 $(BUILD)/layout/comparator/magic.log; exit 1; }
	$(PYTHON_EXE) layout/add_extblock.py $(BUILD)/layout/comparator/comparator.gds
	cp $(BUILD)/layout/comparator/comparator.gds $@

# datasheet pictures of the drawn cells, by the klayout module of the
# machine's EDA Python
PYTHON_EXE ?= /opt/eda/bin/python3
LAYER_COLOURS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
.PHONY: layout-png
layout-png: layout
	@for cell in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/render.py $(BUILD)/layout/$$cell.gds doc/layout_$$cell.png $(LAYER_COLOURS) || exit 1; \
	done

$(BUILD)/bench/testmode_input.inc: bench/make_testmode.py
	@mkdir -p $(BUILD)/bench
	$(PYTHON) bench/make_testmode.py $@

# main job: SNDR of the slice at typical, with its spectrum
SWEEPS_CONFIG := bench/sweeps/sweeps.toml
.PHONY: sndr
sndr: build
	signoff sim $(SWEEPS_CONFIG) sndr --corner tt --samples 0 --out $(BUILD)/sndr
	$(PYTHON) bench/plot_spectrum.py $(BUILD)/sndr/spec/sndr/tt/codes.txt $(BUILD)/sndr/sndr_spectrum.png

# one block bench at one corner, outside CI
BENCH ?= comparator_trim
CORNER ?= tt
.PHONY: block
block: netlists
	signoff sim bench/blocks/blocks.toml $(BENCH) --corner $(CORNER) --out $(BUILD)/blocks/$(BENCH)-$(CORNER)

# sndr at the sign-off setting against reltol 1e-4: the tt record and every
# record at one more corner, eight runs at once
ACCURACY_CORNER ?= ss_cold
ACCURACY := $(BUILD)/accuracy
.PHONY: sndr-accuracy
sndr-accuracy: build
	@mkdir -p $(ACCURACY)
	for config in $(SWEEPS_CONFIG) bench/accuracy/fine.toml; do \
	  run=$(ACCURACY)/$$(basename $$config .toml); \
	  signoff sim $$config sndr --corner tt --samples 0 --out $$run/tt > $$run.tt.log 2>&1 & \
	  signoff sim $$config sndr --corner $(ACCURACY_CORNER) --out $$run/$(ACCURACY_CORNER) > $$run.corner.log 2>&1 & \
	done; wait
	$(PYTHON) bench/accuracy/compare.py $(ACCURACY)/taisamp $(ACCURACY)/fine

# unit tests of the measurement code
.PHONY: test
test:
	$(PYTHON) -m pytest -q tests

# the logic interface against Verilator alone on close input edges, then a
# copy without its marker bridges, which must lose edges; both from the RTL
# as it stands
LOSSLESS := $(BUILD)/lossless
LOSSLESS_RUNS := markers missing_markers
.PHONY: lossless
lossless: $(BUILD)/cosim/taisamp_cosim.so $(LOSSLESS)/reference/lossless_reference
	$(PYTHON) bench/make_lossless.py $(LOSSLESS)
	$(LOSSLESS)/reference/lossless_reference $(LOSSLESS)/lossless_vectors.txt > $(LOSSLESS)/reference.txt
	@for run in $(LOSSLESS_RUNS); do \
	  rm -rf $(LOSSLESS)/$$run && mkdir -p $(LOSSLESS)/$$run/bench/common $(LOSSLESS)/$$run/build/cosim && \
	  cp bench/common/logic_interface.inc $(LOSSLESS)/$$run/bench/common/ && \
	  cp $(BUILD)/cosim/taisamp_cosim.so $(LOSSLESS)/$$run/build/cosim/ && \
	  cp $(LOSSLESS)/lossless_input.inc $(LOSSLESS)/$$run/ || exit 1; \
	done
	patch -s -p1 -d $(LOSSLESS)/missing_markers < tests/faults/missing_markers.patch
	@echo "lossless: simulating both interfaces"; \
	$(PYTHON) bench/lossless.py $(LOSSLESS) markers > $(LOSSLESS)/markers.out 2>&1 & markers=$$!; \
	$(PYTHON) bench/lossless.py $(LOSSLESS) missing_markers --expect-mismatches > $(LOSSLESS)/missing_markers.out 2>&1; fault=$$?; \
	wait $$markers; status=$$?; \
	cat $(LOSSLESS)/markers.out $(LOSSLESS)/missing_markers.out; \
	test $$fault = 0 || echo "lossless: the copy without markers did not show lost edges"; \
	test $$status = 0 -a $$fault = 0

$(LOSSLESS)/reference/lossless_reference: bench/lossless_reference.cpp $(RTL)
	@rm -rf $(LOSSLESS)/reference && mkdir -p $(LOSSLESS)/reference
	verilator --cc --exe --build --top-module taisamp_cosim -Mdir $(LOSSLESS)/reference -o lossless_reference \
	  $(RTL) bench/lossless_reference.cpp > $(LOSSLESS)/reference/verilator.log 2>&1 || { tail -20 $(LOSSLESS)/reference/verilator.log; exit 1; }

# CPU of one fixed slice deck on this design and on the reference commit's
# tree, side by side; the reference integrates with gear, because trap
# collapses on its cells 143.51 ns into the deck
COST_REFERENCE ?= 136bef8
COST := $(BUILD)/cost
.PHONY: cost
cost: build
	@rm -rf $(COST)/reference $(COST)/runs && mkdir -p $(COST)/reference $(COST)/runs
	git archive $(COST_REFERENCE) | tar -x -C $(COST)/reference
	$(MAKE) -C $(COST)/reference netlists cosim > $(COST)/reference.log 2>&1 || { tail -20 $(COST)/reference.log; exit 1; }
	mkdir -p $(COST)/reference/bench/cost
	sed '/^\.include/a .option method=gear' bench/cost/cost.sp > $(COST)/reference/bench/cost/cost.sp
	sed 's|, "layout/drawn.toml"||' bench/cost/cost.toml > $(COST)/reference/bench/cost/cost.toml
	@echo "cost: running the reference, this design's schematic and its extracted core side by side"; \
	(cd $(COST)/reference && signoff sim bench/cost/cost.toml cost --corner tt --samples 0 --out $(abspath $(COST))/runs/reference > $(abspath $(COST))/runs/reference.log 2>&1) & reference=$$!; \
	signoff sim bench/cost/cost.toml cost --corner tt --samples 0 --schematic --out $(COST)/runs/schematic > $(COST)/runs/schematic.log 2>&1 & schematic=$$!; \
	signoff sim bench/cost/cost.toml cost --corner tt --samples 0 --out $(COST)/runs/extracted > $(COST)/runs/extracted.log 2>&1; status=$$?; \
	wait $$reference; test $$? = 0 -a $$status = 0 || { tail -5 $(COST)/runs/*.log; exit 1; }; \
	wait $$schematic || { tail -5 $(COST)/runs/schematic.log; exit 1; }
	$(PYTHON) bench/cost/report.py $(COST)/runs/reference/spec/cost/tt/run.log \
	  $(COST)/runs/schematic/spec/cost/tt/run.log $(COST)/runs/extracted/spec/cost/tt/run.log

# the sndr and testmode rows outside CI, at the corners and samples that
# their rows name: the nine sndr records and the four test-mode runs
SWEEP_JOBS ?= $(shell nproc)
SWEEPS := $(BUILD)/sweeps
.PHONY: sweeps
sweeps: build
	@mkdir -p $(SWEEPS)
	git rev-parse --short HEAD > $(SWEEPS).commit.txt
	signoff sim $(SWEEPS_CONFIG) sndr testmode -j $(SWEEP_JOBS) --out $(SWEEPS) > $(SWEEPS).log 2>&1; \
	  status=$$?; cat $(SWEEPS).log; exit $$status

# everything that CI runs, one run a core
SIGNOFF_JOBS ?= $(shell nproc)
.PHONY: check
check: build
	@status=0; $(MAKE) synth || status=1; $(MAKE) lossless || status=1; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	$(MAKE) test || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# datasheet plots from a signoff run folder
RUN ?= $(BUILD)/signoff/taisamp
.PHONY: plots
plots:
	$(PYTHON) bench/plot_staircase.py $(RUN)/spec/staircase/tt/codes.txt doc/staircase_tt.png
	$(PYTHON) bench/plot_spectrum.py $(RUN)/spec/sndr/tt/codes.txt doc/sndr_spectrum_tt.png
	$(PYTHON) bench/bench_times.py $(RUN)/spec
