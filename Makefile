# manylanerx lane

PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export TMPDIR ?= /tmp

.PHONY: setup lane model plants rtl logic blocks ring-sweep ring-bands ratings crossed unit signoff test pending channel clean

# Build the Python environment
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# Run the lane at the typical corner, keeping its eye plot
lane: setup
	LANE_EYE_PNG=doc/lane_eye_tt.png signoff sim signoff/lane.toml lane --corner tt

# Run the model bench at one corner: block runs, the model, and the logic trained on it
CORNER ?= tt
model: setup
	MODEL_TRACE_PNG=doc/training_$(CORNER).png signoff sim signoff/lane.toml model --corner $(CORNER)

# Record the model bench's plant files of every corner in tests/cases/ for the logic bench and for
# the benches that take the logic's codes from them, with the digests of their sources
# The corners run side by side. A corner whose training fails still records its plant file.
plants: setup
	@mkdir -p build/plants; touch build/plants/started; for corner in tt ss_hot ss_cold ff_cold; do \
	  ( echo "signoff sim model at $$corner, plant file recorded"; \
	    MODEL_PLANT_RECORD=1 signoff sim signoff/lane.toml model --corner $$corner --samples 0 \
	      --out build/plants/$$corner > build/plants/$$corner.log 2>&1; \
	    echo "model bench at $$corner exited with $$?" | tee -a build/plants/$$corner.log ) & \
	done; wait
	$(PY) -c 'import sys; sys.path.insert(0, "benches"); from benchlib import logic; \
	  logic.write_plant_digests("build/plants/started")'

# Lint the lane logic and synthesise it, failing on any warning
rtl:
	verilator --lint-only -Wall --top-module lane_ctrl rtl/*.sv
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -e ".*" -l build/rtl/synth.log -p "read_slang rtl/*.sv --top lane_ctrl; synth -top lane_ctrl; tee -o build/rtl/stat.txt stat"

# Run the logic bench in Icarus around the plant files
logic: setup
	$(PY) tb/run.py

# Run the block deck benches at every corner
blocks: setup
	@set -e; for bench in bias dac ring_clear data_path; do \
	  for corner in tt ss_hot ss_cold ff_cold; do \
	    echo "signoff sim $$bench at $$corner"; \
	    signoff sim signoff/lane.toml $$bench --corner $$corner; \
	  done; \
	done

# Run the ring bench at every corner, the corners side by side, and record it in doc/ring_sweep.md
# Each word of $(2) is one run's --at setting. A run that fails is recorded as it failed.
define ring_runs
	@mkdir -p build/ring_$(1); for corner in tt ss_hot ss_cold ff_cold; do \
	  ( for at in $(2); do \
	      run=build/ring_$(1)/$$corner-$$(echo $$at | tr '=' '_'); \
	      echo "signoff sim ring at $$corner with $$at"; \
	      md5sum circuits/ring_stage.sp > $$run.log; \
	      signoff sim signoff/lane.toml ring --corner $$corner --samples 0 --at $$at --out $$run >> $$run.log 2>&1; \
	      echo "signoff sim ring at $$corner with $$at exited with $$?" >> $$run.log; \
	    done ) & \
	done; wait
	$(PY) benches/ring_post.py --record doc/ring_sweep.md build/ring_$(1) $(1)
endef

# Run every edge offset at every ring position, one offset a run
ring-sweep: setup
	$(call ring_runs,sweep,sweep=1 sweep=2 sweep=3 sweep=4 sweep=5 sweep=6 sweep=7)

# Measure both ends of every band
ring-bands: setup
	$(call ring_runs,bands,cases=0)

# Run the device rating cases: power-down operating points and the running lane at 125 C and 2.625 V
ratings: setup
	@mkdir -p build/ratings
	signoff sim sweeps/ratings.toml ratings_power_down --corner ff_cold --samples 0 --out build/ratings/power_down_ff_cold
	signoff sim sweeps/ratings.toml ratings_power_down --corner ss_cold --samples 0 --out build/ratings/power_down_ss_cold
	signoff sim sweeps/ratings.toml ratings_running --corner ff_cold --at temp=125 --samples 0 --out build/ratings/running_ff_hot
	signoff sim sweeps/ratings.toml ratings_running --corner tt --at temp=125 --at vcc=2.625 --at vdd=1.26 --samples 0 --out build/ratings/running_tt_hot

# Run the block decks and the ring bench at every crossed corner of sweeps/crossed.toml, two runs at a
# time, then the supply and eye benches one at a time, because the supply bench runs its two steps side
# by side. The table in doc/corners.md is written from the logs, and a run that fails is recorded so.
CROSSINGS := slow_cold_high fast_hot_low slow_mos_fast_passives fast_mos_slow_passives
define crossed_runs
	@mkdir -p build/crossed; for bench in $(1); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P $(2) -L 1 bash -c 'run=build/crossed/$$1/$$0; mkdir -p build/crossed/$$1; \
	    md5sum circuits/*.sp > $$run.md5; echo "signoff sim $$0 at $$1" | tee $$run.log; \
	    TIMEFORMAT="cpu_user_s=%U cpu_sys_s=%S wall_s=%R"; \
	    { time signoff sim sweeps/crossed.toml $$0 --corner $$1 --samples 0 --out $$run >> $$run.log 2>&1; \
	      echo "signoff sim $$0 at $$1 exited with $$?" >> $$run.log; } 2>> $$run.log'
endef

crossed: setup
	$(call crossed_runs,bias dac ring_clear data_path ring,2)
	$(call crossed_runs,supply eye,1)
	$(PY) sweeps/crossed_table.py --record doc/corners.md build/crossed

# Regenerate the channel netlist and its plot
channel: setup
	$(PY) -m model.channel

# Run the unit tests
unit: setup
	$(PY) -m pytest -q tests/unit

# Print the open items
pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run every signoff configuration whole
signoff: setup
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

# Run the unit tests and sign-off
test: unit rtl pending signoff

clean:
	rm -rf build
