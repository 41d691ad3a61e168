# ----------------------------------------------------------------------------
#  Makefile    Snib set-up, tests, sign-off and plots
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/snib.toml
CORNERS := tt ss_hot ff_cold
SIMS    := build/signoff/snib.sim

.PHONY: setup test unit signoff lock blocks behavioural plots model-cases logic clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	signoff run $(CONFIG)

# closed loop of the whole transistor deck at typical
lock:
	signoff sim $(CONFIG) loop --corner tt

blocks:
	signoff sim $(CONFIG) blocks --corner tt

# the loop on behavioural blocks at the typical design values
behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../behavioural/loop.sp

# tuning curves at every corner, then the lock transient at typical
plots:
	mkdir -p build/plots
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) blocks --corner $$corner || exit 1; \
	  cp $(SIMS).blocks/spec/blocks/$$corner/vco/vco_curves.csv build/plots/vco_curves_$$corner.csv || exit 1; \
	done
	signoff sim $(CONFIG) loop --corner tt
	cp $(SIMS).loop/spec/loop/tt/closed.txt build/plots/lock_tt.txt
	$(PYTHON) doc/plots.py build/plots doc

# logic bench parameter sets, from a blocks run at each corner
model-cases:
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) blocks --corner $$corner || exit 1; \
	  $(PYTHON) model/case_params.py $(SIMS).blocks/spec/blocks/$$corner/model/params.json $$corner \
	    tests/cases/model_params_$$corner.json || exit 1; \
	done

logic:
	signoff sim $(CONFIG) logic --corner tt

clean:
	rm -rf build

# ----------------------------------------------------------------------------
#  Controller
# ----------------------------------------------------------------------------

LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: rtl

# yosys's abc hangs where TMPDIR is long
rtl:
	mkdir -p build/rtl
	LIBERTY=$(LIBERTY) OUTPUT=build/rtl TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -c rtl/snib_ctrl.tcl
	@grep -E '^ +[0-9]+ .* cells$$' build/rtl/snib_ctrl.stat
