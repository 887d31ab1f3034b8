PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC    := build/logic
LAYOUT   := build/layout
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic layout layout-png unit dc8 signoff test clean
all: logic $(LOGIC)/sar_ctrl.vvp spice/cdac_array.spice layout

logic: $(LOGIC)/sar_ctrl.spice

# The kit's typical Liberty, copied outside the repository for yosys and abc.
$(LOGIC)/tt.lib: $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p $(LOGIC)
	cp $< $@

$(LOGIC)/sar_ctrl.json: rtl/sar_ctrl.sv rtl/synth.ys $(LOGIC)/tt.lib
	TMPDIR=/tmp yosys -q -l $(LOGIC)/synth.log -s rtl/synth.ys

$(LOGIC)/sar_ctrl.spice: $(LOGIC)/sar_ctrl.json rtl/netlist2spice.py rtl/sar_ctrl.sv
	$(PYTHON) rtl/netlist2spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice rtl/sar_ctrl.sv sar_ctrl $@

# The kit's functional models stand for its clock gate in Icarus.
KIT_VERILOG := -DFUNCTIONAL -DUNIT_DELAY= -l $(HD)/verilog/primitives.v -l $(HD)/verilog/sky130_fd_sc_hd.v

$(LOGIC)/sar_ctrl.vvp: rtl/sar_ctrl.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $< $(KIT_VERILOG)

# The DAC array is typed out by its generator; the output is committed beside it.
spice/cdac_array.spice: spice/gen_cdac.py
	$(PYTHON) spice/gen_cdac.py > $@

# The comparator's preamp and latch: placement from the netlist, then Magic draws and routes.
layout: $(LAYOUT)/preamp.gds $(LAYOUT)/latch.gds
.SECONDARY: $(LAYOUT)/preamp.place.tcl $(LAYOUT)/latch.place.tcl

$(LAYOUT)/%.place.tcl: spice/%.spice layout/place.py
	mkdir -p $(LAYOUT)
	$(PYTHON) layout/place.py $< -o $@

# Magic exits 0 after a script error, so the GDS is removed first and must exist after.
$(LAYOUT)/%.gds: $(LAYOUT)/%.place.tcl layout/draw_comparator.tcl
	rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw_comparator.tcl \
		< /dev/null > $(LAYOUT)/$*.log 2>&1
	@test -s $@ || { tail -5 $(LAYOUT)/$*.log; exit 1; }

layout-png: doc/comparator_layout.png

doc/comparator_layout.png: $(LAYOUT)/preamp.gds $(LAYOUT)/latch.gds layout/snapshot.py
	mkdir -p doc
	klayout -zz -r layout/snapshot.py -rd out=$@

# The control logic through the kit's stock OpenROAD flow, timed at the slow and fast corners.
.PHONY: flow
flow:
	NUM_CORES=2 sh flow/run.sh

# DOUT and DRDY delays from CLK, as the flow's sign-off timing printed them
.PHONY: output-timing
output-timing:
	@test -f build/flow/slack.log || { echo "run make flow first"; exit 1; }
	@sed -n '/^==== outputs/,$$p' build/flow/slack.log | grep -v "^$$"

# The control logic's Icarus benches (self-checking bench and reset test), as signoff runs them
.PHONY: tb
tb:
	sh tb/run.sh build/tb

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

dc8: all
	signoff sim signoff/zanrailsar.toml dc8 --corner tt --out build/dc8
	@cat build/dc8/spec/dc8/tt/post.log

# every configuration in signoff/ (the locked limits file is included by its configuration)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for c in $(CONFIGS); do echo "--- signoff run $$c"; signoff run $$c || exit 1; done

test: all unit signoff
	@echo "--- signoff/pending ---"; cat signoff/pending

clean:
	rm -rf build

# RESULT TABLES
# The README's and the datasheet's tables from the last `make test` (or `.ci/run`) in this tree.
.PHONY: tables
tables:
	$(PYTHON) doc/tables.py --run signoff/zanrailsar.toml=build/signoff/zanrailsar/spec/values.csv \
		--run signoff/comparator.toml=build/signoff/comparator/spec/values.csv \
		--model build/signoff/zanrailsar/spec/model README.md doc/datasheet.md
	$(PYTHON) doc/tables.py --times converter=build/signoff/zanrailsar/spec \
		--times faults=build/signoff/zanrailsar/faults --times comparator=build/signoff/comparator \
		doc/benches.md

# MODEL RECORDS
# Too long for CI: each writes its results, failures included, into doc/. The plots need
# Debian's python3-matplotlib, so they run on /usr/bin/python3 (the default python3 has numpy only).
PARAMS      ?= model/params_ideal.json
PLOT_PYTHON := /usr/bin/python3
ONE_THREAD  := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1
.PHONY: linearity sweep plots offset-record

linearity:
	$(ONE_THREAD) $(PYTHON) model/linearity.py $(PARAMS) --command "make linearity PARAMS=$(PARAMS)"

sweep:
	$(ONE_THREAD) $(PYTHON) model/sweep.py $(PARAMS) --command "make sweep PARAMS=$(PARAMS)"

plots: $(PARAMS) matplotlib
	$(ONE_THREAD) $(PLOT_PYTHON) model/plots.py $(PARAMS)

# Debian's package when the plotting Python lacks it
.PHONY: matplotlib
matplotlib:
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || \
		{ apt-get update -qq && apt-get install -y -qq python3-matplotlib; }

# The comparator's offset on 100 mismatch samples at tt, extracted: about 12 minutes on 3 cores.
# The offset row takes the first 30 of these seeds.
OFFSET_SAMPLES ?= 100
OFFSET_OUT     ?= build/offset-record
CORES          ?= 3
.PHONY: offset-record
offset-record: all
	signoff sim signoff/zanrailsar.toml offset --corner tt --samples $(OFFSET_SAMPLES) \
		-j $(CORES) --out $(OFFSET_OUT)
	$(PYTHON) benches/offset_record.py $(OFFSET_OUT)/spec/offset doc/offset-record.md \
		--samples $(OFFSET_SAMPLES) --command "make offset-record OFFSET_SAMPLES=$(OFFSET_SAMPLES)"

# DATASHEET FIGURES
# The model's plots from the tt block runs, the wake waveform from the transistors at tt and the
# comparator layout: about 10 minutes.
MODEL_TT := build/signoff/zanrailsar.sim.model/spec/model/tt/params.json
WAKE_TT  := build/signoff/zanrailsar.sim.wake/spec/wake/tt/wake_waves.txt
.PHONY: figures
figures: doc/wake.png layout-png
	$(MAKE) plots PARAMS=$(MODEL_TT)

$(MODEL_TT): | all
	signoff sim signoff/zanrailsar.toml model --corner tt --samples 0

$(WAKE_TT): | all
	signoff sim signoff/zanrailsar.toml wake --corner tt

doc/wake.png: $(WAKE_TT) benches/wake_plot.py | matplotlib
	$(PLOT_PYTHON) benches/wake_plot.py $< $@
