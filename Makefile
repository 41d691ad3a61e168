# ----------------------------------------------------------------------------
#  Makefile    Snib set-up, tests, sign-off and plots
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/snib.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CORNERS := tt ss_hot ff_cold
SIMS    := build/signoff/snib.sim

.PHONY: setup test unit signoff lock loop-whole blocks behavioural plots model-cases logic layout extract crossings drift startup clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Cores of this machine, or of the cores the run is bound to (taskset). Inside
# a bench signoff sets OMP_NUM_THREADS to 1, which plain nproc would follow.
CORES      := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
# The controller's flow routes on two cores where there are four or more, and
# every other bench keeps to one ngspice run (SNIB_JOBS unset), so signoff's
# job count keeps the runs at once within the cores: on 8 cores six
# single-run benches beside the flow, on 2 cores two single-run benches.
FLOW_CORES ?= $(shell [ $(CORES) -ge 4 ] && echo 2 || echo 1)
JOBS       ?= $(shell expr $(CORES) - $(FLOW_CORES) + 1)
export FLOW_CORES

# every configuration runs, and any failure fails the target at the end
signoff:
	$(MAKE) extract
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@echo "signoff runs $(JOBS) jobs at once on $(CORES) cores, the flow on $(FLOW_CORES)"
	status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# closed loop of the whole transistor deck at typical, with its progress lines
lock: extract
	benches/follow.sh $(CONFIG) loop tt $(SIMS).loop

# The whole transistor deck for 2.2 us, which CI replaces by the two-run form.
# It takes about an hour of CPU a corner. Every corner runs, and a missed row
# or a failed run makes the target fail at the end.
loop-whole: extract
	status=0; for corner in $(CORNERS); do \
	  SNIB_LOOP_FORM=whole signoff sim $(CONFIG) loop --corner $$corner \
	    --out build/loop_whole_$$corner || status=1; \
	done; exit $$status

blocks: extract
	benches/follow.sh $(CONFIG) blocks tt $(SIMS).blocks

# the loop on behavioural blocks at the typical design values
behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../behavioural/loop.sp

# tuning curves at every corner, then the phase noise and lock transient at typical
# A missed row makes signoff sim exit 1, so a run is judged by the file it leaves.
plots: extract
	mkdir -p build/plots
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) blocks --corner $$corner || true; \
	  cp $(SIMS).blocks/spec/blocks/$$corner/vco/vco_curves.csv build/plots/vco_curves_$$corner.csv || exit 1; \
	  if [ $$corner = tt ]; then \
	    cp $(SIMS).blocks/spec/blocks/tt/noise/phase_noise.csv build/plots/phase_noise_tt.csv || exit 1; \
	  fi; \
	done
	signoff sim $(CONFIG) loop --corner tt || true
	cp $(SIMS).loop/spec/loop/tt/settling.txt build/plots/lock_tt.txt
	$(PYTHON) doc/plots.py build/plots doc

# logic bench parameter sets, from a blocks run at each corner
# Away from tt the jitter row has no figure, so signoff sim exits 1 there and
# the run is judged by the model part's params.json, which the run writes anew.
model-cases: extract
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) blocks --corner $$corner || [ $$corner != tt ] || exit 1; \
	  $(PYTHON) model/case_params.py $(SIMS).blocks/spec/blocks/$$corner/model/params.json $$corner \
	    tests/cases/model_params_$$corner.json || exit 1; \
	done

logic:
	signoff sim $(CONFIG) logic --corner tt

layout:
	$(PYTHON) layout/vco_core.py --out build/gds/vco_core.gds

# Magic's netlist of the drawn core, with its alike parallel fingers folded
# into m=N so that the benches evaluate each set once
extract: layout
	signoff extract signoff/vco_core.toml vco_core -D folded= --out build/extract_log
	$(PYTHON) layout/parallel.py build/extracted/vco_core.spice \
	  build/extracted/vco_core_folded.spice --cell vco_core

# ----------------------------------------------------------------------------
#  Corner crossings
# ----------------------------------------------------------------------------

CROSSINGS := ff_hot_drift ff_warm_rc_high ss_cold ff_hot ss_hot_rc_low ff_cold_rc_high \
             tt_rc_high tt_rc_low tt_vdd_low tt_vdd_high

.PHONY: $(CROSSINGS:%=crossing-%)

# The blocks bench at each crossing corner, one folder each, so that make -j3
# can run three at once. A missed row makes signoff sim exit 1, so a run is
# judged by its log instead. Every corner runs, and a bench that stopped or
# left no model parameters fails the target at the end.
crossings: $(CROSSINGS:%=crossing-%)
	@status=0; for corner in $(CROSSINGS); do \
	  spec=build/crossings/$$corner/spec/blocks/$$corner; \
	  if grep -q 'blocks bench failed' $$spec/command.log \
	      || [ ! -s $$spec/model/params.json ]; then \
	    echo "crossing $$corner stopped, see build/crossings/$$corner.log"; status=1; \
	  fi; \
	done; exit $$status

$(CROSSINGS:%=crossing-%): crossing-%: extract
	mkdir -p build/crossings
	SNIB_JOBS=2 /usr/bin/time -o build/crossings/$*.time -f '%e s wall, %U s user, %S s system' \
	  signoff sim benches/crossings.toml blocks --corner $* \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1 || true
	@echo "crossing $* ran, see build/crossings/$*.log"

# The logic bench's parameter set of each crossing that it runs, from that
# crossing's blocks run.
CROSSING_CASES := ff_warm_rc_high

.PHONY: crossing-cases

crossing-cases: $(CROSSING_CASES:%=crossing-%)
	for corner in $(CROSSING_CASES); do \
	  $(PYTHON) model/case_params.py \
	    build/crossings/$$corner/spec/blocks/$$corner/model/params.json $$corner \
	    tests/cases/model_params_$$corner.json || exit 1; \
	done

# ----------------------------------------------------------------------------
#  Temperature drift
# ----------------------------------------------------------------------------

# Codes calibrated at one end of the temperature range and held at the other,
# in the model. The cold ss and hot ff sets come from blocks runs at those
# corners of benches/crossings.toml, the others from the logic bench's corner
# sets. Every case runs, and a miss or a failed case fails the target at the end.
DRIFT_SS_COLD ?= build/crossings/ss_cold/spec/blocks/ss_cold/model/params.json
DRIFT_SS_HOT  ?= tests/cases/model_params_ss_hot.json
DRIFT_FF_COLD ?= tests/cases/model_params_ff_cold.json
DRIFT_FF_HOT  ?= build/crossings/ff_hot_drift/spec/blocks/ff_hot_drift/model/params.json
DRIFT_CASES   := ss_cold_to_hot:$(DRIFT_SS_COLD):$(DRIFT_SS_HOT) \
                 ss_hot_to_cold:$(DRIFT_SS_HOT):$(DRIFT_SS_COLD) \
                 ff_cold_to_hot:$(DRIFT_FF_COLD):$(DRIFT_FF_HOT) \
                 ff_hot_to_cold:$(DRIFT_FF_HOT):$(DRIFT_FF_COLD)

drift:
	mkdir -p build/drift
	status=0; for case in $(DRIFT_CASES); do \
	  name=$${case%%:*}; files=$${case#*:}; \
	  echo "$$name: calibrated on $${files%%:*}, run on $${files#*:}"; \
	  $(PYTHON) model/drift.py $${files%%:*} $${files#*:} --workdir build/drift/$$name \
	    > build/drift/$$name.txt || status=1; \
	  cat build/drift/$$name.txt; \
	done; exit $$status

# ----------------------------------------------------------------------------
#  Start-up from rest
# ----------------------------------------------------------------------------

STARTUP_CORNERS := tt ss_hot ff_cold ss_cold

# The four corners run side by side, one ngspice each. Each corner's figures
# are in its log, and a corner whose bench failed fails the target at the end.
startup: extract
	mkdir -p build/startup
	for corner in $(STARTUP_CORNERS); do \
	  /usr/bin/time -o build/startup/$$corner.time -f '%e s wall, %U s user, %S s system' \
	    signoff sim benches/startup.toml startup --corner $$corner \
	    --out build/startup/$$corner > build/startup/$$corner.log 2>&1 & \
	done; wait
	@status=0; for corner in $(STARTUP_CORNERS); do \
	  if ! grep -q '^startup_settled_us = ' build/startup/$$corner/spec/startup/$$corner/command.log; then \
	    echo "startup $$corner stopped, see build/startup/$$corner.log"; status=1; \
	  fi; \
	done; exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
#  Controller
# ----------------------------------------------------------------------------

LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: rtl flow

# yosys's abc hangs where TMPDIR is long
rtl:
	mkdir -p build/rtl
	LIBERTY=$(LIBERTY) OUTPUT=build/rtl TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -c rtl/snib_ctrl.tcl
	@grep -E '^ +[0-9]+ .* cells$$' build/rtl/snib_ctrl.stat

# ----------------------------------------------------------------------------
#  Controller layout
# ----------------------------------------------------------------------------

# FLOW_CORES is set above from the cores, or handed down from make signoff.
FLOW_WORK  := $(CURDIR)/build/flow

# Every output of the stock flow goes under build/flow, none into $(FLOW_HOME).
flow:
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
	  NUM_CORES=$(FLOW_CORES) OR_SEED=1
