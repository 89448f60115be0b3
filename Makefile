# ============================================================================
# Makefile                          benches, tests and sign-off of the pixel
# ============================================================================

CONFIG   := signoff/pixel.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt_1v80_27C
JOBS     ?= $(shell nproc)
IVERILOG ?= iverilog
PYTHON_EXE ?= python3
BENCHES  := pulse noise loop channel calibration disc startup convergence pulse_train

.PHONY: all test unit logic flow layout picture plots model signoff pending $(BENCHES) crossings double-count clean

all: build/sar_cal.vvp

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
build/sar_cal.vvp: rtl/sar_cal.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

logic:
	python3 tb/sar_bench.py --require-pass

flow:
	python3 flow/sar_flow.py

# ----------------------------------------------------------------------------
# Layout of the amplifier and the discriminator
# ----------------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/core.py build/layout

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout doc/layout.png

# ----------------------------------------------------------------------------
# Benches at one corner
# ----------------------------------------------------------------------------
$(BENCHES): build/sar_cal.vvp
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
# The runs that `signoff sim $(CONFIG) pulse channel --corner $(CORNER)` leaves
PLOT_RUNS := build/signoff/pixel.sim.pulse+channel/spec

plots:
	python3 doc/plots.py $(PLOT_RUNS)/pulse/$(CORNER) $(PLOT_RUNS)/channel/$(CORNER)

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
# The model bench at the three corners, then its predictions and plots
MODEL_CORNERS := tt_1v80_27C,ss_1v71_m20C,ff_1v89_70C
MODEL_RUN     := build/model

model: layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 3 --out $(MODEL_RUN)
	python3 model/report.py $(MODEL_RUN)/spec/model --plots doc | tee $(MODEL_RUN)/predictions.txt

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------
CROSSINGS        := ss_1v71_70C,ff_1v71_70C,ff_1v89_m20C,ss_1v71_m20C_low,ff_1v89_70C_high
CROSSING_BENCHES := pulse disc channel startup calibration

# A missed row prints and the next bench still runs, because the target
# records the crossings rather than gating them.
crossings: build/sar_cal.vvp layout
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) \
	        --out build/crossings/$$bench || true; \
	done 2>&1 | tee build/crossings/summary.txt
	@echo "== margins" | tee -a build/crossings/summary.txt
	@signoff sim benches/crossings_operating.toml margins --corner $(CROSSINGS) -j $(JOBS) \
	    --out build/crossings/margins 2>&1 | tee -a build/crossings/summary.txt || true

# ----------------------------------------------------------------------------
# Double counts in seeded noise, outside CI
# ----------------------------------------------------------------------------
DOUBLE_COUNT_CORNERS := tt_1v80_27C,ff_1v89_70C

double-count:
	@mkdir -p build/double_count
	signoff sim benches/double_count.toml double_count --corner $(DOUBLE_COUNT_CORNERS) -j 2 \
	    --out build/double_count/runs 2>&1 | tee build/double_count/summary.txt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit:
	python3 -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

signoff: build/sar_cal.vvp layout pending
	@for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) || exit $$?; \
	done

test: unit logic layout signoff

clean:
	rm -rf build
