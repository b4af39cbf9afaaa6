PYTHON ?= python3
CONFIG = signoff/hebilock.toml
CORNER ?= tt
JOBS ?= 1

.PHONY: all setup build run blocks loop test unit signoff plots deck behavioural crossings clean

all: build

# python packages that the benches, tests and plots import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# nothing is compiled yet; the circuits and benches are read as they are
build: setup
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	@for tool in ngspice signoff $(PYTHON); do command -v $$tool >/dev/null || { echo "$$tool is missing"; exit 1; }; done

run: build
	signoff sim $(CONFIG) blocks --corner $(CORNER)
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) scripts/results.py build/signoff/hebilock.sim.blocks build/signoff/hebilock.sim.loop

blocks: build
	signoff sim $(CONFIG) blocks --corner $(CORNER)

loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: build unit signoff

plots: build
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build

# one design deck at one corner, outside signoff: make deck DECK=benches/pfd.sp CORNER=ss
deck: build
	$(PYTHON) scripts/run_deck.py $(DECK) $(CORNER)

behavioural: build
	$(PYTHON) scripts/run_deck.py benches/loop_behavioural.sp $(CORNER)

# each block's shortest deck at the crossings of the ranges, outside signoff: make crossings JOBS=2
crossings: build
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)
