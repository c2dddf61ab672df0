# manylanerx lane

PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export TMPDIR ?= /tmp

.PHONY: setup lane codes blocks ring-sweep unit signoff test pending channel clean

# Build the Python environment
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# Run the lane at the typical corner, keeping its eye plot
lane: setup
	LANE_EYE_PNG=doc/lane_eye_tt.png signoff sim signoff/lane.toml lane --corner tt

# Search the ring and CTLE codes at one corner and record them in benches/lane_codes.txt
CORNER ?= tt
codes: setup
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/lane.py --search

# Run the block deck benches at every corner
blocks: setup
	@set -e; for bench in bias dac ring_clear data_path; do \
	  for corner in tt ss_hot ss_cold ff_cold; do \
	    echo "signoff sim $$bench at $$corner"; \
	    signoff sim signoff/lane.toml $$bench --corner $$corner; \
	  done; \
	done

# Run the ring bench's full edge sweep at every corner and record it in doc/ring_sweep.md
# A corner that fails is recorded as it failed, so the loop goes on past it.
ring-sweep: setup
	@mkdir -p build/ring_sweep; for corner in tt ss_hot ss_cold ff_cold; do \
	  echo "signoff sim ring, 56 cases, at $$corner"; \
	  md5sum circuits/ring_stage.sp > build/ring_sweep/$$corner.log; \
	  signoff sim signoff/lane.toml ring --corner $$corner --samples 0 --at cases=56 \
	    --out build/ring_sweep/$$corner >> build/ring_sweep/$$corner.log 2>&1; \
	  echo "signoff sim ring at $$corner exited with $$?" >> build/ring_sweep/$$corner.log; \
	  tail -n 3 build/ring_sweep/$$corner.log; \
	done
	$(PY) benches/ring_post.py --record doc/ring_sweep.md build/ring_sweep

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
test: unit pending signoff

clean:
	rm -rf build
