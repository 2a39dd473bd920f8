PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
PYTHON_EXE ?= python3
SEQ := build/seq
LAYOUT := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all seq gates layout layout-png merged cases requirements test check signoff frame8 plots logic flow model model-plot blocks step-check crossings no-injector yield8 frame16-corners offset16-sweep frame8-fullscale clean

all: seq gates layout merged

# SEQUENCER FOR d_cosim
seq: $(SEQ)/lufdex_seq.vvp

$(SEQ)/lufdex_seq.vvp: rtl/lufdex_seq.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ $<

# GATE-LEVEL SEQUENCER FOR THE POWER BENCH
gates: $(SEQ)/lufdex_seq_gates.spice

$(SEQ)/lufdex_seq.json: rtl/lufdex_seq.sv
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -l $(SEQ)/yosys.log -p "read_slang $<; synth -top lufdex_seq -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  splitnets -ports; insbuf -buf sg13g2_buf_1 A X; opt_clean; stat -liberty $(LIBERTY); write_json $@"

$(SEQ)/lufdex_seq_gates.spice: $(SEQ)/lufdex_seq.json tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py $< lufdex_seq $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@

# SEQUENCER THROUGH THE OPENROAD FLOW
# Runs in build/flow and prints the route violations and the worst slack of each corner.
flow:
	$(PYTHON) -m lufdex.flow

# DRAWN MULTIPLIER CELL
# Magic leaves EXTBlock off the rppd bodies, so tools/extblock.py adds it to the GDS that
# signoff reads.
layout: $(LAYOUT)/lufdex_mult_cell.gds

$(LAYOUT)/lufdex_mult_cell.gds: layout/lufdex_mult_cell.tcl tools/extblock.py
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/lufdex_mult_cell_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lufdex_mult_cell.tcl </dev/null >$(LAYOUT)/magic.log 2>&1
	$(PYTHON_EXE) tools/extblock.py $(LAYOUT)/lufdex_mult_cell_magic.gds $@

# The committed picture doc/lufdex_mult_layout.png is this target's output: the built GDS
# drawn with the kit's KLayout layer colours, all levels of hierarchy shown.
layout-png: $(LAYOUT)/lufdex_mult_cell.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< doc/lufdex_mult_layout.png

# PYTHON PACKAGES
# The stamp is remade only when requirements.txt changes, so the check costs nothing once done.
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

# DRAWN CELL FOR THE CHANNEL RUNS
# signoff's extraction of the drawn cell, with the fingers of each device merged into one device
# as in the schematic, and every extracted capacitance kept.
merged: build/merged/lufdex_mult_cell.spice

build/merged/lufdex_mult_cell.spice: $(LAYOUT)/lufdex_mult_cell.gds spice/lufdex_mult_cell.spice tools/merge_fingers.py
	signoff extract signoff/lufdex_mult.toml lufdex_mult_cell
	$(PYTHON) tools/merge_fingers.py build/extracted/lufdex_mult_cell.spice $@

# DATASHEET PLOTS
# The PNGs in doc/ are drawn from the folder of a whole sign-off run, and LABEL names the run
# on every plot.
RUN ?= build/signoff/lufdex
LABEL ?= local sign-off run

plots:
	$(PYTHON) -m lufdex.plots $(RUN) "$(LABEL)"

# TEST FRAMES
cases:
	$(PYTHON) -m lufdex.make_cases

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in signoff/lufdex.toml signoff/lufdex_mult.toml; do \
	  signoff run $$config || status=1; done; exit $$status

check: requirements test signoff

frame8: requirements all
	signoff sim signoff/lufdex.toml frame8 --corner tt

logic:
	signoff sim signoff/lufdex.toml logic

# REAL-NUMBER MODEL
# model-plot draws the SNDR against input level of a model run; MODEL_LABEL names the run.
MODEL_RUN ?= build/signoff/lufdex.sim.model/spec/model/tt
MODEL_LABEL ?= model bench at tt

model: requirements all
	signoff sim signoff/lufdex.toml model --corner tt

model-plot:
	$(PYTHON) -m lufdex.model_plot $(MODEL_RUN) "$(MODEL_LABEL)" --out doc/model_sndr_level.png

# STEP CONTROL OF THE CHANNEL BENCHES
# Each channel bench, nominal, at its chosen settings and its neighbours against its run at
# xtrtol 1; tools/step_table.py writes the comparison into doc/step_control_table.rst.
# tools/steps.toml holds further settings tried before the clock buffer's 0.2 ns edges.
STEP_BENCHES := offset_x1 offset_x2l offset_x3l offset16_x1 offset16_x2l frame8_x1t frame8_x2

step-check: requirements all
	signoff sim tools/steps.toml $(STEP_BENCHES) --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/steps/corners
	signoff sim tools/steps.toml frame16_x1 frame16_x5l --corner tt -j $(JOBS) --out build/steps/typical
	$(PYTHON) tools/step_table.py doc/step_control_table.rst "make step-check" build/steps/corners build/steps/typical

# RUNS OUTSIDE CI
# The block benches have no row, so they live in a configuration of their own. Each runs at
# every corner in BLOCK_CORNERS, and a failed run fails the target after the rest have run.
BLOCK_BENCHES := coeff_tran coeff_dc mult_dc mult_tran integ_ac integ_reset integ_cmfb bias_dc
BLOCK_CORNERS ?= tt,slow_cold,fast_hot

blocks: requirements all
	status=0; for bench in $(BLOCK_BENCHES); do \
	  signoff sim tools/blocks.toml $$bench --corner $(BLOCK_CORNERS) -j $(JOBS) || status=1; done; exit $$status

crossings: all
	$(PYTHON) tools/corner_runs.py crossings --jobs $(JOBS)

no-injector: all
	$(PYTHON) tools/corner_runs.py no-injector

# RECORDED SWEEPS
# Too long for CI. Each writes its table into doc/, failures too.
JOBS ?= 4

yield8: all
	signoff sim tools/sweeps.toml frame8 --corner slow_cold -j $(JOBS)
	$(PYTHON) tools/sweep_table.py build/signoff/lufdex_sweeps.sim.frame8 "8-point frame over mismatch" \
	  "signoff sim tools/sweeps.toml frame8 --corner slow_cold" doc/sweep_yield8.rst

frame16-corners: all
	signoff sim signoff/lufdex.toml frame16 --corner slow_cold,fast_hot -j $(JOBS)
	$(PYTHON) tools/sweep_table.py build/signoff/lufdex.sim.frame16 "16-point frame at the extreme corners" \
	  "signoff sim signoff/lufdex.toml frame16 --corner slow_cold,fast_hot" doc/sweep_frame16.rst

offset16-sweep: all
	signoff sim signoff/lufdex.toml offset16 --samples 8 -j $(JOBS)
	$(PYTHON) tools/sweep_table.py build/signoff/lufdex.sim.offset16 "16-point offset over mismatch" \
	  "signoff sim signoff/lufdex.toml offset16 --samples 8" doc/sweep_offset16.rst

# The 8-point frame at every peak in PEAKS (differential volts), each peak in a folder of its own.
# The table is written after every run, failures too, and a failed run or row fails the target.
PEAKS ?= 0.3

frame8-fullscale: all
	status=0; for peak in $(PEAKS); do \
	  signoff sim tools/fullscale.toml frame8_scaled -D peak=$$peak --corner tt,slow_cold,fast_hot -j $(JOBS) \
	    --out build/fullscale/peak_$$peak || status=1; done; \
	$(PYTHON) tools/fullscale_table.py doc/frame8_fullscale.rst "make frame8-fullscale PEAKS='$(PEAKS)'" \
	  $(foreach peak,$(PEAKS),build/fullscale/peak_$(peak)) || status=1; exit $$status

clean:
	rm -rf build
