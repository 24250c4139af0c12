# tumiclk
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= typ

.PHONY: all kit plots loop ring model logic falling-edge early-start dither test test-python test-rtl signoff clean

all: loop

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

KIT_CELLS := BUFx2_ASAP7_75t_R

kit: build/kit/ready

build/kit/ready: tumiclk/kit.py
	python3 -m tumiclk.kit build/kit $(KIT_CELLS)
	touch $@

# closed transistor loop at one corner: lock error, spur, power
loop: $(VENV)/ready build/kit/ready
	signoff sim signoff/tumiclk.toml loop --corner $(CORNER)

ring: $(VENV)/ready build/kit/ready
	signoff sim signoff/tumiclk.toml ring --corner $(CORNER)

# the model's parameters at one corner and its figures: bandwidth, random jitter, tracking lock, residual
model: $(VENV)/ready build/kit/ready
	signoff sim signoff/tumiclk.toml model --corner $(CORNER)

# the logic's loops closed around the model's plant in cocotb, and the reset test
logic: $(VENV)/ready
	signoff sim signoff/tumiclk.toml logic --corner typ

# the loop started half a period away, at the falling-edge lock point
falling-edge: $(VENV)/ready build/kit/ready
	LOOP_START=falling signoff sim signoff/tumiclk.toml loop --corner $(CORNER)

# the loop started 20 ps early of the neutral point at every corner, with its settling comparison.
# The three corners run side by side, each with its loop run and two single-pulse workers.
EARLY_CORNERS ?= typ,slow,fast
early-start: $(VENV)/ready build/kit/ready
	LOOP_START=early signoff sim signoff/tumiclk.toml loop --corner $(EARLY_CORNERS) --out build/early-start

# the locked loop at slow with the fine code dithered across 255 and 256, beside the code held.
# signoff sim runs only the benches of a configuration, so we write one into build/ that
# includes ours and adds this bench.
dither: $(VENV)/ready build/kit/ready
	$(PY) bench/dither.py --config build/dither/dither.toml
	signoff sim build/dither/dither.toml dither --corner slow --out build/dither/run

test: test-python test-rtl

test-python: $(VENV)/ready build/kit/ready
	$(PY) -m pytest -q tests

test-rtl: $(VENV)/ready
	$(PY) tests/rtl/run.py

# datasheet plots from the last `make ring`, `make loop` and `make model` at typ. The run folders
# do not record the commit, so it is given (make plots COMMIT=abc1234) and each title names it.
plots: $(VENV)/ready
	@test -n "$(COMMIT)" || { echo "make plots needs COMMIT, the commit the runs were made at" >&2; exit 1; }
	$(PY) -m pip install --quiet --no-cache-dir matplotlib==3.10.3
	$(PY) tools/plots.py --commit $(COMMIT) build/signoff/tumiclk.sim.ring/spec/ring/typ \
		build/signoff/tumiclk.sim.loop/spec/loop/typ build/signoff/tumiclk.sim.model/spec/model/typ doc/img

# every bench at every corner at once, as in CI
signoff: $(VENV)/ready build/kit/ready
	signoff run -j 10 signoff/tumiclk.toml

clean:
	rm -rf build
