# tumiclk
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= typ

.PHONY: all kit plots loop ring model seeds duty duty-loop logic flow falling-edge early-start dither long-loop freq-step fall-toggle wireload test test-python test-rtl signoff clean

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
# N=14 or 15 (or NSEL=0 or 1, as CTRL's field) runs it at N x 400 MHz into build/model-nN instead
NSEL_RATIOS := 0:14 1:15 2:16
ifdef NSEL
N := $(patsubst $(NSEL):%,%,$(filter $(NSEL):%,$(NSEL_RATIOS)))
ifeq ($(N),)
$(error NSEL=$(NSEL) selects no division ratio, expected 0, 1 or 2)
endif
endif
model: $(VENV)/ready build/kit/ready
	$(if $(N),TUMICLK_N=$(N)) signoff sim signoff/tumiclk.toml model --corner $(CORNER) $(if $(N),--out build/model-n$(N))

# the latch balance at both lock points, nominal and under four mismatch seeds
seeds: $(VENV)/ready build/kit/ready
	signoff sim signoff/tumiclk.toml seeds --corner $(CORNER)

# the duty row at one corner: 8 mismatch seeds of the output buffer and detector, and duty_trim on them
duty: $(VENV)/ready build/kit/ready
	signoff sim signoff/tumiclk.toml duty --corner $(CORNER)

# the closed duty loop on transistors, duty_trim in d_cosim, for the duty bench's worst seed at each
# corner (or DUTY_SEED). The corners run side by side, one simulation each, and each first makes the
# duty bench's own runs again to find its seed. The configuration is written as for the dither bench.
DUTY_CORNERS ?= typ,slow,fast
DUTY_LOOP_OUT ?= build/duty-loop/run
duty-loop: $(VENV)/ready build/kit/ready
	$(PY) bench/duty.py --config build/duty-loop/duty-loop.toml
	$(if $(DUTY_SEED),DUTY_SEED=$(DUTY_SEED)) signoff sim build/duty-loop/duty-loop.toml duty_loop \
		--corner $(DUTY_CORNERS) -j 3 --out $(DUTY_LOOP_OUT)

# the logic's loops closed around the model's plant in cocotb, and the reset test
logic: $(VENV)/ready
	signoff sim signoff/tumiclk.toml logic --corner typ

# the logic through the stock OpenROAD flow, routed, with slack at the slow and fast libraries
flow: $(VENV)/ready
	signoff sim signoff/tumiclk.toml flow --corner typ

# the loop started half a period away, at the falling-edge lock point
falling-edge: $(VENV)/ready build/kit/ready
	LOOP_START=falling signoff sim signoff/tumiclk.toml loop --corner $(CORNER)

# the loop started 20 ps early of the neutral point at every corner, with its settling comparison.
# The three corners run side by side.
EARLY_CORNERS ?= typ,slow,fast
early-start: $(VENV)/ready build/kit/ready
	LOOP_START=early signoff sim signoff/tumiclk.toml loop --corner $(EARLY_CORNERS) --out build/early-start

# the locked loop at slow with the fine code dithered across 255 and 256, beside the code held.
# signoff sim runs only the benches of a configuration, so we write one into build/ that
# includes ours and adds this bench.
dither: $(VENV)/ready build/kit/ready
	$(PY) bench/dither.py --config build/dither/dither.toml
	signoff sim build/dither/dither.toml dither --corner slow --out build/dither/run

# the locked loop at typ started 0.08 % above and below its tracked code, each run against the
# model from the same start, on one start code and phase step. The configuration is written as
# for the dither bench.
freq-step: $(VENV)/ready build/kit/ready
	$(PY) bench/freq_step.py --config build/spur/freq_step.toml
	signoff sim build/spur/freq_step.toml freq_step --corner typ --out build/spur/freq-step

# the model bench's phase-step run at typ with fall flipped before a pulse near the rising lock point,
# each way beside the same run with fall tied, and the shift of that pulse's correction. The
# configuration is written as for the dither bench.
fall-toggle: $(VENV)/ready build/kit/ready
	$(PY) bench/fall_toggle.py --config build/fall-toggle/fall_toggle.toml
	signoff sim build/fall-toggle/fall_toggle.toml fall_toggle --corner typ --out build/fall-toggle/run

# the locked loop at slow for LONG_CYCLES reference cycles from its tracked start, to show where the
# mean code comes to rest and the spur there. It outlasts the loop bench's time-out, so it runs as
# a bench of its own (long_loop) in a configuration written into build/.
LONG_CYCLES ?= 100
LONG_CORNER ?= slow
LONG_OUT ?= build/long-loop/run
long-loop: $(VENV)/ready build/kit/ready
	$(PY) bench/loop.py --config build/long-loop/long-loop.toml
	LOOP_CYCLES=$(LONG_CYCLES) signoff sim build/long-loop/long-loop.toml long_loop --corner $(LONG_CORNER) --out $(LONG_OUT)

# the ring bench, the model bench's injection path and the seeds bench at every corner, with every
# wire load at 0.15 fF and doubled to 0.30 fF, set through signoff's --at (doc/wireload.rst). The
# 0.30 fF injection runs and the seeds at both loads run at the start codes of the 0.15 fF injection
# runs, so they follow them. A row that fails at either load is a result of the study, so the
# report, not signoff's exit code, decides whether every run gave its figures.
WIRELOAD_OUT ?= build/wireload
WIRELOAD_CORNERS := typ,slow,fast
wireload: $(VENV)/ready build/kit/ready
	mkdir -p $(WIRELOAD_OUT)
	{ git rev-parse HEAD && git status --porcelain; } > $(WIRELOAD_OUT)/tree.txt
	$(PY) bench/wireload.py --config $(WIRELOAD_OUT)/wireload.toml
	-signoff sim signoff/tumiclk.toml ring --corner $(WIRELOAD_CORNERS) --at cwire=0.15e-15,0.3e-15 -j 3 \
		--out $(WIRELOAD_OUT)/ring & \
	signoff sim $(WIRELOAD_OUT)/wireload.toml wireload --corner $(WIRELOAD_CORNERS) --at cwire=0.15e-15 -j 3 \
		--out $(WIRELOAD_OUT)/injection-0.15; wait
	$(PY) bench/wireload.py --starts $(WIRELOAD_OUT)/injection-0.15 > $(WIRELOAD_OUT)/starts.txt
	-export WIRELOAD_START=$$(cat $(WIRELOAD_OUT)/starts.txt); \
	signoff sim $(WIRELOAD_OUT)/wireload.toml wireload --corner $(WIRELOAD_CORNERS) --at cwire=0.3e-15 -j 3 \
		--out $(WIRELOAD_OUT)/injection-0.30 & \
	signoff sim $(WIRELOAD_OUT)/wireload.toml wireload_seeds --corner $(WIRELOAD_CORNERS) \
		--at cwire=0.15e-15,0.3e-15 -j 3 --out $(WIRELOAD_OUT)/seeds; wait
	$(PY) bench/wireload.py --report $(WIRELOAD_OUT) > $(WIRELOAD_OUT)/report.txt; status=$$?; \
		cat $(WIRELOAD_OUT)/report.txt; exit $$status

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
	signoff run -j 13 signoff/tumiclk.toml

clean:
	rm -rf build
