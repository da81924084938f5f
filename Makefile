# ustslew: builds, the whole circuit at typical, and the project's own tests.
#   make cosim   the logic (rtl/) as the Verilator library that d_cosim loads
#   make model   the real-number model (model/, with rtl/) built in Icarus
#   make sim     the whole circuit at typical (bench top at tt): counts, codes, slews
#   make logic   the logic's self-checking bench and reset test in Icarus (bench logic)
#   make layout  the drawn blocks' GDS (det_n, det_p, cmp) from layout/draw.py,
#                out_stage from layout/out_stage.py, the eight pre-drivers'
#                (predrv_*) from layout/predrv.py, lvl_up from layout/lvl_up.py and
#                vio_div from layout/vio_div.py
#   make test    the project's own tests
#   make flow    the logic through the stock OpenROAD flow (bench flow's figures)
#   make signoff every check of signoff/ustslew.toml (tens of minutes)
# Outside CI (results recorded in model/ and doc/, misses too):
#   make det-samples   the detectors after each share over the grid, then the count table
#   make vddio-sweep   compensated slew at tt, -40 C, VDDIO 3.0 to 3.6 V (doc/vddio_sweep.md)
#   make crossings     each block's shortest bench at the crossings (doc/crossings.md)
#   make worst-points  the model's four worst points of the grid run on transistors (doc/worst_points.md)
#   make pvt-grid      the model over the PVT grid (model/pvt_grid.csv, doc/pvt_grid.md)
#   make mismatch      the model over 200 mismatch draws at tt (model/mismatch.csv, doc/mismatch.md)
#   make solver-study  the benches' solver setting and others against a tight reference, at tt and slow
#   make detector-fit  the detector's equation fitted to the grid's samples (doc/detector_fit.md)
#   make gains         the count's gains against the code changes the drive needs (doc/gain_analysis.md)
#   make search        the reference laws and the thresholds searched on the grid with the VDDIO
#                      step (doc/threshold_search.md),
#                      which writes model/thresholds.txt and so benches/thresholds.spice
#   make predict       the model against the monitor bench with both references moved by one
#                      firing step, at tt, slow and fast (model/predict.csv, doc/model_prediction.md)
# Built files go to build/.

PYTHON ?= python3
JOBS   ?= 4
SETTINGS ?=
COSIM  := build/cosim/ustslew_cosim.so
RTL    := rtl/ustslew_cosim.v rtl/ustslew_logic.sv

.PHONY: all cosim model sim logic flow test signoff generated check-kit clean plots det-samples vddio-sweep crossings layout pvt-grid mismatch search solver-study predict detector-fit gains worst-points
all: cosim model

cosim: $(COSIM)

# The real-number model and its one-corner runner (the model bench builds its
# own copy in each run folder, so that a planted fault reaches it).
MODEL := build/model/ustslew_run.vvp
model: $(MODEL)
$(MODEL): model/ustslew_run.sv model/ustslew_model.sv rtl/ustslew_logic.sv
	@command -v iverilog >/dev/null || { echo "Error: iverilog (Icarus Verilog) is not on PATH" >&2; exit 1; }
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

# vlnggen names the library after the first .v file and lists ports in the
# order Verilator declares them; d_cosim's node order in cells/logic.spice
# rests on that order, so it is checked here.
$(COSIM): $(RTL)
	@command -v ngspice >/dev/null || { echo "Error: ngspice is not on PATH" >&2; exit 1; }
	@command -v verilator >/dev/null || { echo "Error: verilator is not on PATH" >&2; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/ustslew_cosim.v ../../rtl/ustslew_logic.sv > vlnggen.log 2>&1 || true
	@test -f $(COSIM) || { cat build/cosim/vlnggen.log >&2; echo "Error: vlnggen made no $(COSIM)" >&2; exit 1; }
	@grep -o 'VL_DATA([0-9]*,[a-z]*,[0-9]*,[0-9]*)' build/cosim/ustslew_cosim_obj_dir/inputs.h | sed 's/VL_DATA([0-9]*,//' | tr '\n' ' ' \
	  | grep -qx 'ctl,11,0) thn,27,0) thp,27,0) ' || { rm -f $(COSIM); echo "Error: vlnggen's input order is not ctl, thn, thp" >&2; exit 1; }
	@grep -o 'VL_DATA([0-9]*,[a-z]*,[0-9]*,[0-9]*)' build/cosim/ustslew_cosim_obj_dir/outputs.h | sed 's/VL_DATA([0-9]*,//' | tr '\n' ' ' \
	  | grep -qx 'dout,20,0) ' || { rm -f $(COSIM); echo "Error: vlnggen's output is not dout[20:0]" >&2; exit 1; }

# The drawn blocks (the architecture plan, Layout): KLayout runs the kit's
# PCells of SG13_dev, which it finds through KLAYOUT_PATH.
LAYOUT_GDS := build/layout/det_n.gds build/layout/det_p.gds build/layout/cmp.gds \
              build/layout/lvl_up.gds build/layout/vio_div.gds \
              build/layout/out_stage.gds
PREDRV_GDS := $(foreach c,pm p4 p2 p1 nm n4 n2 n1,build/layout/predrv_$(c).gds)
LAYOUT_GDS += $(PREDRV_GDS)
layout: $(LAYOUT_GDS)

# One script a drawing: klayout runs it with the kit's PCell library. The kit's
# PCell library writes its preprocessed modules under TMPDIR by fixed names, so
# two builds at once (signoff's fault copies, make -j) take one each.
define klayout_run
	@test -n "$$PDK_ROOT" || { echo "Error: PDK_ROOT is not set (the IHP SG13G2 kit's parent folder)" >&2; exit 1; }
	@command -v klayout >/dev/null || { echo "Error: klayout is not on PATH" >&2; exit 1; }
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout TMPDIR=$$tmp klayout -zz -r $(1); \
	  status=$$?; rm -rf "$$tmp"; exit $$status
endef

build/layout/det_n.gds build/layout/det_p.gds build/layout/cmp.gds &: layout/draw.py layout/kit.py
	$(call klayout_run,layout/draw.py)

build/layout/out_stage.gds: layout/out_stage.py layout/kit.py
	$(call klayout_run,layout/out_stage.py)

$(PREDRV_GDS) &: layout/predrv.py layout/kit.py
	$(call klayout_run,layout/predrv.py)

build/layout/lvl_up.gds: layout/lvl_up.py layout/kit.py
	$(call klayout_run,layout/lvl_up.py)

build/layout/vio_div.gds: layout/vio_div.py layout/kit.py
	$(call klayout_run,layout/vio_div.py)

check-kit:
	@test -n "$$PDK_ROOT" || { echo "Error: PDK_ROOT is not set (the IHP SG13G2 kit's parent folder)" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || { echo "Error: no ihp-sg13g2 models under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "Error: the signoff command is not on PATH" >&2; exit 1; }

# The whole circuit at typical: reset, count, latch, then the patterns.
sim: cosim layout check-kit
	@$(PYTHON) benches/run_sim.py top tt

# The logic bench and reset test (Icarus): prints failures and reset_unknown_outputs.
logic:
	$(PYTHON) benches/logic.py

# Generated files equal what their generators write now.
generated:
	@$(PYTHON) rtl/gen_logic_spice.py | cmp -s - cells/logic.spice || { echo "Error: cells/logic.spice is not what rtl/gen_logic_spice.py writes" >&2; exit 1; }
	@$(PYTHON) benches/gen_thresholds.py | cmp -s - benches/thresholds.spice || { echo "Error: benches/thresholds.spice is not what benches/gen_thresholds.py writes" >&2; exit 1; }
	@$(PYTHON) model/count_table.py | cmp -s - doc/count_table.md || { echo "Error: doc/count_table.md is not what model/count_table.py writes" >&2; exit 1; }
	@mkdir -p build/generated
	@$(PYTHON) model/grid.py grid model/pvt_grid.csv > build/generated/pvt_grid.md; cmp -s build/generated/pvt_grid.md doc/pvt_grid.md || { echo "Error: doc/pvt_grid.md is not what model/grid.py grid writes from model/pvt_grid.csv" >&2; exit 1; }
	@$(PYTHON) model/grid.py mismatch model/mismatch.csv > build/generated/mismatch.md; cmp -s build/generated/mismatch.md doc/mismatch.md || { echo "Error: doc/mismatch.md is not what model/grid.py mismatch writes from model/mismatch.csv" >&2; exit 1; }
	@$(PYTHON) model/grid.py fits model/pvt_grid.csv > build/generated/detector_fit.md; cmp -s build/generated/detector_fit.md doc/detector_fit.md || { echo "Error: doc/detector_fit.md is not what model/grid.py fits writes from model/pvt_grid.csv" >&2; exit 1; }
	@$(PYTHON) model/search.py search model/pvt_grid.csv --write build/generated > build/generated/threshold_search.md; cmp -s build/generated/threshold_search.md doc/threshold_search.md && cmp -s build/generated/thresholds.txt model/thresholds.txt || { echo "Error: doc/threshold_search.md or model/thresholds.txt is not what model/search.py search writes from model/pvt_grid.csv" >&2; exit 1; }
	@$(PYTHON) model/search.py gains model/pvt_grid.csv > build/generated/gain_analysis.md; cmp -s build/generated/gain_analysis.md doc/gain_analysis.md || { echo "Error: doc/gain_analysis.md is not what model/search.py gains writes from model/pvt_grid.csv" >&2; exit 1; }

	@$(PYTHON) model/predict.py table model/predict.csv > build/generated/model_prediction.md; cmp -s build/generated/model_prediction.md doc/model_prediction.md || { echo "Error: doc/model_prediction.md is not what model/predict.py table writes from model/predict.csv" >&2; exit 1; }

test: cosim model generated
	$(PYTHON) -m pytest -q tests

# The logic through the stock OpenROAD flow on ihp-sg13g2 (flow/config.mk),
# in build/flow; prints violations, slacks and power from its reports.
flow: check-kit
	$(PYTHON) flow/run_flow.py

signoff: cosim layout check-kit
	signoff run signoff/ustslew.toml

# det-samples writes model/det_samples.csv whole or not at all (a failed run
# leaves the committed file and stops make); the sweep and the crossings record
# their misses in doc/ too, then make stops with their exit status.
det-samples: layout check-kit
	@mkdir -p build
	$(PYTHON) model/det_samples.py run $(JOBS) > build/det_samples.csv
	mv build/det_samples.csv model/det_samples.csv
	$(PYTHON) model/count_table.py > doc/count_table.md

vddio-sweep: cosim layout check-kit
	@mkdir -p build
	$(PYTHON) benches/vddio_sweep.py $(JOBS) > build/vddio_sweep.md; status=$$?; mv build/vddio_sweep.md doc/vddio_sweep.md; exit $$status

crossings: cosim layout check-kit
	@mkdir -p build
	$(PYTHON) benches/crossings.py $(JOBS) > build/crossings.md; status=$$?; mv build/crossings.md doc/crossings.md; exit $$status

# The model's slowest and fastest points over the grid (between its VDDIO
# points too), two of each, run as the whole circuit (bench top); the table is
# written with its misses, then make stops with its status.
worst-points: cosim layout check-kit
	@mkdir -p build
	$(PYTHON) benches/worst_points.py run $(JOBS) > build/worst_points.md; status=$$?; mv build/worst_points.md doc/worst_points.md; exit $$status

# The model over the grid and the mismatch draws: each point's parameters from
# the model bench's characterisation there (bench model_char, through signoff).
# The CSV is written whole or not at all; a table with misses is written, then
# make stops with its status.
pvt-grid: cosim layout check-kit
	@mkdir -p build
	$(PYTHON) model/grid.py run grid $(JOBS) > build/pvt_grid.csv
	mv build/pvt_grid.csv model/pvt_grid.csv
	$(PYTHON) model/grid.py grid model/pvt_grid.csv > build/pvt_grid.md; status=$$?; mv build/pvt_grid.md doc/pvt_grid.md; exit $$status

mismatch: cosim layout check-kit
	@mkdir -p build
	$(PYTHON) model/grid.py run mismatch $(JOBS) > build/mismatch.csv
	mv build/mismatch.csv model/mismatch.csv
	$(PYTHON) model/grid.py mismatch model/mismatch.csv > build/mismatch.md; status=$$?; mv build/mismatch.md doc/mismatch.md; exit $$status

# The model against the monitor bench at reference laws that no fit used: at
# tt, slow and fast, the model's parameters from bench model_char, then the
# model and bench monitor with both references moved by one firing step
# (dvref), up and down, and at the committed law. The CSV is written whole or
# not at all; a table with failed runs is written, then make stops.
predict: cosim layout check-kit
	@mkdir -p build
	$(PYTHON) model/predict.py run $(JOBS) > build/predict.csv
	mv build/predict.csv model/predict.csv
	$(PYTHON) model/predict.py table model/predict.csv > build/model_prediction.md; status=$$?; mv build/model_prediction.md doc/model_prediction.md; exit $$status

# The solver study (the note "Solver setting"): bench solver_study at tt and at
# the slow corner, JOBS settings at a time; each corner's figures are printed
# from its command's log (signoff sim's own line is shortened). SETTINGS="reference
# bench" runs those settings alone (default: every setting of the script).
solver-study: layout check-kit
	@mkdir -p build
	@for c in tt slow; do \
	  STUDY_JOBS=$(JOBS) STUDY_SETTINGS="$(SETTINGS)" signoff sim signoff/ustslew.toml solver_study -j 1 --corner $$c --out build/solver_study/$$c > build/solver_study_$$c.log 2>&1 \
	    || { cat build/solver_study_$$c.log; exit 1; }; \
	  echo "== $$c"; cat build/solver_study/$$c/spec/solver_study/*/command.log; \
	done

# The detector's equation (the model's and the two-parameter curve) fitted to
# the grid's samples as the model bench fits them; no simulation.
detector-fit:
	@mkdir -p build
	$(PYTHON) model/grid.py fits model/pvt_grid.csv > build/detector_fit.md; status=$$?; mv build/detector_fit.md doc/detector_fit.md; exit $$status

search:
	@mkdir -p build
	$(PYTHON) model/search.py search model/pvt_grid.csv --write > build/threshold_search.md; status=$$?; mv build/threshold_search.md doc/threshold_search.md; exit $$status
	$(PYTHON) benches/gen_thresholds.py > benches/thresholds.spice

# The count's change with process, VDDIO and temperature against the code
# change that the drive needs there, point by point on the grid; no simulation.
gains:
	@mkdir -p build
	$(PYTHON) model/search.py gains model/pvt_grid.csv > build/gain_analysis.md; status=$$?; mv build/gain_analysis.md doc/gain_analysis.md; exit $$status

clean:
	rm -rf build

# The datasheet's curves, from the last whole signoff run's values; RUN names
# that run in the captions (make plots RUN="the .ci/run of commit 9801a20").
RUN ?= make signoff in this tree
GRID_RUN ?= make pvt-grid in this tree
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py build/signoff/ustslew/spec/values.csv "$(RUN)"
	$(PYTHON) model/grid.py plot model/pvt_grid.csv "$(GRID_RUN)"
