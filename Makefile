PYTHON ?= python3
CONFIG = signoff/hebilock.toml
CORNER ?= tt
JOBS ?= 1
PARAMS ?= tests/cases/model_params_tt.txt

.PHONY: all setup build run blocks loop loop-long loop-mismatch test unit signoff plots deck behavioural model clean lock-range tracking-seeds registers logic bringup logic-synth bias-seeds divider-tracking divider-seeds crossings equivalence power-blocks wireload flow

all: build

# python packages that the benches, tests and plots import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib spicelib control scipy

# the circuits and benches are read as they are, and the benches compile the logic and the model
build: setup
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	@for tool in ngspice signoff iverilog vvp verilator cc $(PYTHON); do command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done

# signoff sim exits non-zero on an unmeasured row, so its verdicts are kept and held to signoff/pending
run: build
	@mkdir -p build/run
	signoff sim $(CONFIG) blocks pump_table --corner $(CORNER) 2>&1 | tee build/run/blocks.log
	$(PYTHON) scripts/results.py build/signoff/hebilock.sim.blocks+pump_table --rows build/run/blocks.log --pending signoff/pending

blocks: build
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# the loop bench at N = RATIO (16 to 24, even) with a reference step of STEP_PS, in build/loop/CORNER_nRATIO:
# make loop CORNER=ff RATIO=20
RATIO ?= 24
STEP_PS ?= 100
LOOP_OUT = build/loop/$(CORNER)_n$(RATIO)
loop: build
	LOOP_RATIO=$(RATIO) LOOP_STEP_PS=$(STEP_PS) signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_OUT)
	$(PYTHON) scripts/results.py $(LOOP_OUT)

# the loop bench run to 1 us, outside signoff, in build/loop_long/CORNER
loop-long: build
	LOOP_RATIO=$(RATIO) LOOP_STEP_PS=$(STEP_PS) $(PYTHON) scripts/loop_long.py $(CORNER)

# the sign-off loop bench with every device's offset drawn at one fixed seed, outside signoff,
# its figures in build/loop_mismatch/CORNER/results.txt
LOOP_MISMATCH_SEED = 7
loop-mismatch: build
	LOOP_RATIO=$(RATIO) LOOP_STEP_PS=$(STEP_PS) $(PYTHON) scripts/loop_long.py $(CORNER) --seed $(LOOP_MISMATCH_SEED)

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: build unit signoff

# tuning curves at tt, ss and ff and the lock transient at tt, from the run folders of a sign-off run:
# make plots RUNS=path/build/signoff
plots: build
	$(PYTHON) scripts/plots.py $(if $(RUNS),--runs $(RUNS))

clean:
	rm -rf build

# one design deck at one corner, outside signoff: make deck DECK=benches/pfd.sp CORNER=ss
deck: build
	$(PYTHON) scripts/run_deck.py $(DECK) $(CORNER)

behavioural: build
	$(PYTHON) scripts/run_deck.py benches/loop_behavioural.sp $(CORNER)

# the register package, table and C header from rtl/registers.toml
registers:
	$(PYTHON) scripts/registers.py

# the calibration logic around its model, in Icarus
logic: setup
	$(PYTHON) scripts/logic_bench.py

# the C bring-up code against the logic and its model in Verilator, which the logic bench also runs
bringup: setup
	$(PYTHON) scripts/bringup.py

RTL = rtl/hebilock_registers_pkg.sv $(filter-out rtl/hebilock_registers_pkg.sv,$(wildcard rtl/*.sv))

# generic synthesis of the logic, failing on a latch or a problem of yosys's check pass
logic-synth:
	yosys -q -p "read_slang $(RTL) --top hebilock_ctrl; synth -top hebilock_ctrl; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  check -assert; tee -o build/logic_synth_stat.txt stat"

# the logic through the kit's OpenROAD flow on ASAP7, placed, clock tree, routed and timed at the slow
# and fast corners with the 5% derate, in build/flow, with a picture of the routed block in doc/plots
flow: setup
	$(PYTHON) flow/run.py --image doc/plots/flow_layout.png

# the model's cold start and loop figures from one parameter file: make model PARAMS=tests/cases/model_params_ss.txt
model: setup
	$(PYTHON) scripts/model_run.py $(PARAMS) --folder build/model

# divider seed sweep, nominal circuit and seeds 1 to 16 at both ends and every corner
# the tracking runs of every seed go first, then the lock runs; rows land in
# build/divider_seeds/results.csv as they finish, and a finished run is not made again
divider-tracking: build
	$(PYTHON) scripts/divider.py seeds --parts tracking --corners $(or $(CORNERS),tt ss ff) --seeds $(or $(SEEDS),16) --jobs $(JOBS)

divider-seeds: divider-tracking
	$(PYTHON) scripts/divider.py seeds --parts lock --corners $(or $(CORNERS),tt ss ff) --seeds $(or $(SEEDS),16) --jobs $(JOBS)

# ILFD locking range at bands 0, 15 and 31 and both control range ends, three runs at a time
lock-range: build
	$(PYTHON) scripts/lock_range.py $(CORNER)

# free-running ILFD tracking over mismatch seeds 1 to 16 at both control range ends
tracking-seeds: build
	$(PYTHON) scripts/tracking_seeds.py $(CORNER)

# bias and pump currents over mismatch seeds 1 to 16 at one corner: make bias-seeds CORNER=ss
bias-seeds: build
	$(PYTHON) scripts/bias_seeds.py $(CORNER)

# each block's shortest deck at the crossings of the ranges, outside signoff: make crossings JOBS=2
crossings: build
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

# power of every block at 6.0 GHz and clk_out into 20 fF, tt, ss and ff one after another,
# the table in build/power_blocks/power_blocks.md
power-blocks: build
	$(PYTHON) scripts/power_blocks.py $(or $(CORNERS),tt ss ff)

# the multiplier rule against every group expanded, sixteen seeds at tt and ff, three runs at a time
equivalence: build
	$(PYTHON) scripts/equivalence.py

# every corner bench at tt, ss and ff with cwire at 0.15 and at 0.30 fF, outside CI, into doc/wireload.md:
# make wireload JOBS=2
wireload: build
	$(PYTHON) scripts/wireload.py --jobs $(JOBS)
