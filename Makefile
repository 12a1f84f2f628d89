# ------------------------------------------------------------------------------------------------------------
# Makefile: build, main job and tests of sram16x16
# ------------------------------------------------------------------------------------------------------------
# Run from the repository root; build/ and .venv/ are never committed.
SHELL   := /bin/bash
export PDK_ROOT ?= /opt/pdk
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR := /tmp
export TERM := xterm
# The project's Python (numpy, scipy, pytest) comes first, for the benches' post scripts too.
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/sram16x16.toml

.PHONY: setup ctrl decks layout march march-vmin reach test pytest signoff crossings input-timing plots logic logic-gates clean

# Python environment of the project: numpy and scipy (model, post scripts), pytest (tests).
setup: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy pytest
	@touch $@

# sram_ctrl: the stock OpenROAD flow (flow/run_flow.sh: ORFS on sky130hd, its DRC, OpenSTA at the slow and
# fast corners) routes the RTL into build/flow; Yosys reads the routed netlist (6_final.v) and
# rtl/spice_ports.py writes it as the SPICE subcircuit that every macro deck includes (design review R6).
# Cells only: the routed wires inside the block are not in it.
ctrl: build/sram_ctrl.spice

FLOW_V := build/flow/orfs/results/sky130hd/sram_ctrl/base/6_final.v
TT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
$(FLOW_V): rtl/sram_ctrl.sv flow/run_flow.sh flow/config.mk flow/sram_ctrl.sdc flow/post_cts.tcl flow/sta.tcl
	flow/run_flow.sh build/flow

build/sram_ctrl_routed.json: $(FLOW_V)
	yosys -q -p "read_liberty -lib $(TT_LIB); read_verilog $<; hierarchy -check -top sram_ctrl; write_json $@"

build/sram_ctrl.spice: build/sram_ctrl_routed.json rtl/spice_ports.py
	python3 rtl/spice_ports.py $< $(KIT_SPICE) $@ \
	  "the routed netlist of the stock OpenROAD flow (flow/run_flow.sh, 6_final.v)"

# Yosys's own mapping (rtl/synth.tcl), for the gate-level logic benches (logic-gates).
build/sram_ctrl_syn.json: rtl/sram_ctrl.sv rtl/synth.tcl
	@mkdir -p build
	yosys -q -l build/sram_ctrl_synth.log -c rtl/synth.tcl
	@cat build/sram_ctrl_stat.txt | grep -E 'cells|sky130_fd_sc_hd__'

# The drawn column: each block's Magic script, then the tiling (build/layout/*.gds; nothing of it is
# committed). Each script is run from the root and writes build/layout/. A script that fails stops make.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := sram_cell sram_precharge sram_wdrv sram_sa
layout: build/layout/sram_column.gds

build/layout/sram_column.gds: $(BLOCKS:%=layout/%.tcl) layout/sram_column.tcl layout/draw.tcl
	@rm -rf build/layout && mkdir -p build/layout
	@for b in $(BLOCKS) sram_column; do \
	  $(MAGIC) layout/$$b.tcl </dev/null > build/layout/$$b.log 2>&1 || { echo "layout: $$b failed (build/layout/$$b.log)"; exit 1; }; \
	  test -s build/layout/$$b.gds || { echo "layout: $$b wrote no GDS (build/layout/$$b.log)"; exit 1; }; \
	  grep -E "^$$b: " build/layout/$$b.log || true; \
	done

# The whole-macro and nbl decks are typed out by benches/gen_macro.py and committed; this fails when a
# committed deck differs from what the script types now.
decks: setup
	python3 benches/gen_macro.py --check
	python3 benches/model_gen.py --check

# Main job: the march at typical, 1.8 V, 25 C (one run of the bench through signoff's designer mode).
# The watcher prints the simulated time from the run's log as the deck reports it (every 100 ns). A row that
# the march misses (active_power, pending) is the tests' verdict, not the main job's: it fails on no figures.
march: setup ctrl decks layout
	@rm -rf build/march
	@( last=""; while sleep 20; do \
	    now=$$(grep -h "^simulated" build/march/spec/march/*/run.log 2>/dev/null | tail -1); \
	    [ -n "$$now" ] && [ "$$now" != "$$last" ] && echo "march: $$now" && last=$$now; \
	  done ) & watcher=$$!; \
	signoff sim $(CONFIG) march --corner tt --at vdd=1.8 --at temp=25 --out build/march | tee build/march_tt.txt; \
	kill $$watcher 2>/dev/null; true
	@grep -E "bits_ok=[0-9]+, t_access_ns=" build/march_tt.txt >/dev/null || { echo "march: no figures"; exit 1; }

# Tests: the measurement code's and the logic netlist's cases, then the whole sign-off, then what is open.
test: setup ctrl decks layout pytest signoff

pytest: setup ctrl
	python3 -m pytest -q tests

# Every configuration in signoff/ (the macro's models configuration and the drawn column's), each whole.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The first configuration runs in the foreground; the others at the same time in the background (the drawn
# column's takes a few minutes of a core), each into build/signoff_NAME.log, printed whole once it ends.
signoff: setup ctrl layout
	@rc=0; first=$(firstword $(CONFIGS)); rest="$(wordlist 2,99,$(CONFIGS))"; \
	for c in $$rest; do n=$$(basename $$c .toml); rm -f build/signoff_$$n.rc; \
	  ( signoff run $$c > build/signoff_$$n.log 2>&1; echo $$? > build/signoff_$$n.rc ) & done; \
	echo "== signoff run $$first"; signoff run $$first || rc=1; wait; \
	for c in $$rest; do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff_$$n.log; \
	  [ "$$(cat build/signoff_$$n.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$c failed"; rc=1; }; done; \
	echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$rc

# The march at typical at the model's Vmin, once and outside CI (design review D3): the model bench at tt
# finds Vmin, then the whole macro runs its march there (30 to 45 minutes and 2.4 GB).
march-vmin: setup ctrl decks layout
	signoff sim $(CONFIG) model --corner tt --out build/model_vmin | tail -3
	@v=$$(sed -n 's/^vmin_v = //p' build/model_vmin/spec/model/tt/command.log); \
	test -n "$$v" || { echo "march-vmin: the model printed no vmin_v"; exit 1; }; \
	echo "== march at tt, 25 C, $$v V (the model's Vmin)"; \
	signoff sim $(CONFIG) march --corner tt --at vdd=$$v --at temp=25 --out build/march_vmin | tee build/march_vmin.txt
	@grep -E "bits_ok=[0-9]+" build/march_vmin.txt >/dev/null || { echo "march-vmin: no figures"; exit 1; }

# The assist's reach, once and outside CI (design review D12): the most negative unassisted flip voltage that
# the column's write path still writes with the assist, at each corner at 1.4 V, -20 and 85 C, and at tt, 25 C
# (benches/reach.sp, schematic); doc/datasheet.md records build/reach.txt.
reach: setup
	@mkdir -p build
	signoff sim $(CONFIG) reach --corner tt,ss,ff,sf,fs --at vdd=1.4 --at temp=-20,85 -j 2 --out build/reach > build/reach.txt 2>&1; \
	signoff sim $(CONFIG) reach --corner tt --at vdd=1.4 --out build/reach_tt >> build/reach.txt 2>&1; \
	cat build/reach.txt
	@test "$$(grep -c 'reach_mv=' build/reach.txt)" = 11 || { echo "reach: no figures at some point (build/reach.txt)"; exit 1; }

# The crossings of design review R5, once and outside CI: each block's shortest bench at the corners of
# crossings/crossings.toml; doc/crossings.md records the figures of build/crossings.txt.
crossings: setup ctrl layout
	signoff sim crossings/crossings.toml nbl column margins saoffset stress --out build/crossings 2>&1 | tee build/crossings.txt

# Setup and hold at the pins, once and outside CI: the inputs bench where they are worst (ff, 1.98 V, -20 C;
# ss, 1.4 V, 85 C; ss, 1.4 V, -20 C, where the latches close latest); doc/datasheet.md records them.
input-timing: setup ctrl
	@rm -f build/input_timing_*.txt
	signoff sim $(CONFIG) inputs --corner ff --at vdd=1.98 --at temp=-20 --out build/inputs_ff > build/input_timing_ff.txt 2>&1 & \
	signoff sim $(CONFIG) inputs --corner ss --at vdd=1.4 --at temp=85 --out build/inputs_ss_hot > build/input_timing_ss_hot.txt 2>&1 & \
	signoff sim $(CONFIG) inputs --corner ss --at vdd=1.4 --at temp=-20 --out build/inputs_ss_cold > build/input_timing_ss_cold.txt 2>&1 & \
	wait
	@cat build/input_timing_ff.txt build/input_timing_ss_hot.txt build/input_timing_ss_cold.txt
	@for f in ff ss_hot ss_cold; do grep -q "setup_ns=" build/input_timing_$$f.txt || { echo "input-timing: no figures at $$f"; exit 1; }; done

# The datasheet's plots (doc/plots/*.png), outside CI, each from data that a bench wrote here: the butterfly
# at the corner of the least read margin, one assisted write of the nbl bench, the model's P_bit and
# P_sense against supply at every corner, and the column's layout.
# matplotlib draws them; it is installed only for this target.
PLOTS := build/plots
plots: setup ctrl layout
	$(VENV)/bin/pip install -q matplotlib
	@mkdir -p $(PLOTS)
	signoff sim $(CONFIG) margins --corner sf --at vdd=1.4 --samples 0 --out $(PLOTS)/margins_sf | tail -2
	signoff sim $(CONFIG) nbl --corner fs --at vdd=1.4 --at temp=85 --out $(PLOTS)/nbl_fs | tail -1
	python3 doc/plots/butterfly.py doc/plots/butterfly.png "sram_cell, sf, 1.4 V, 85 C (schematic)" $(PLOTS)/margins_sf/spec/margins/sf_vdd_1.4
	python3 doc/plots/nbl_write.py doc/plots/nbl_write.png "write of 0 into row 0 with the assist: fs, 1.4 V, 85 C (nbl bench, extracted column)" $(PLOTS)/nbl_fs/spec/nbl/fs_temp_85.0_vdd_1.4
	signoff sim $(CONFIG) model -j 3 --out $(PLOTS)/model | tail -2
	python3 doc/plots/pbit.py doc/plots/pbit.png $(PLOTS)/model/spec/model/tt $(PLOTS)/model/spec/model/ss \
	  $(PLOTS)/model/spec/model/ff $(PLOTS)/model/spec/model/sf $(PLOTS)/model/spec/model/fs
	$(PYTHON_EXE) doc/plots/column_layout.py

# The logic benches (Icarus): the self-checking bench and the reset test.
logic:
	tb/run_logic.sh

# The same benches on the synthesised and on the routed netlist, with the kit's Verilog cell models.
logic-gates: build/sram_ctrl_syn.json $(FLOW_V)
	tb/run_logic.sh --gates build/sram_ctrl_syn.v
	tb/run_logic.sh --gates $(FLOW_V)

clean:
	rm -rf build
