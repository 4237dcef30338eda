#-------------------------------------------------------------------------------
# Makefile  Guntra build, lock run and checks
#-------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/guntra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= $(shell nproc)
LOCKRUN := build/signoff/guntra.sim.lock/spec/lock/tt
PLOTRUN ?= build/signoff/guntra
PLOTDIR ?= build/plots

.PHONY: setup tables tables-check gds flow lock plots docplots crossings sweep partition settling supply-checks test signoff check clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

#-------------------------------------------------------------------------------
# Sizing tables
#-------------------------------------------------------------------------------
tables:
	$(PYTHON) guntra/tables.py

# the committed tables must be the ones the script makes now
tables-check:
	$(PYTHON) guntra/tables.py --out build/sizing
	diff -r sizing build/sizing

#-------------------------------------------------------------------------------
# Layout of the pump, trim bank and bias
#-------------------------------------------------------------------------------
gds: setup
	$(PYTHON) layout/guntra_layout.py build/gds

#-------------------------------------------------------------------------------
# Control logic through the stock OpenROAD flow
#-------------------------------------------------------------------------------
flow:
	flow/run.sh build/flow

#-------------------------------------------------------------------------------
# Typical-corner lock
#-------------------------------------------------------------------------------
lock: setup gds
	mkdir -p build
	@echo "lock: production trim, phase presets and the N 850 to 858 lock transient at tt on the extracted blocks, a few minutes on one core"
	signoff sim $(CONFIG) lock --corner tt | tee build/lock_tt.txt
	grep -q "settle_us" build/lock_tt.txt
	$(PYTHON) tools/plot_lock.py $(LOCKRUN) $(PLOTDIR)/lock_tt.png

#-------------------------------------------------------------------------------
# Datasheet curves from the run folders that make signoff leaves
#-------------------------------------------------------------------------------
# CI draws into build/plots so the clone stays unchanged; docplots rewrites the
# committed curves under doc/plots from the same run folders
plots: setup
	$(PYTHON) tools/plot_trim.py $(PLOTRUN) $(PLOTDIR)/trim_atest.png
	$(PYTHON) tools/plot_updn.py $(PLOTRUN) $(PLOTDIR)/updn_current.png
	$(PYTHON) tools/plot_cpgain.py $(PLOTRUN) $(PLOTDIR)/cpgain.png
	$(PYTHON) tools/plot_lock.py $(PLOTRUN)/spec/lock/tt $(PLOTDIR)/lock_tt.png
	$(PYTHON) tools/plot_model.py open_loop $(PLOTRUN)/spec/model/slow_cold $(PLOTDIR)/open_loop.png
	$(PYTHON) tools/plot_model.py phase_noise $(foreach corner,tt slow_cold fast_hot,$(PLOTRUN)/spec/model/$(corner)) \
	    $(PLOTDIR)/phase_noise.png

docplots:
	$(MAKE) plots PLOTDIR=doc/plots

#-------------------------------------------------------------------------------
# Crossings of the corner ranges, outside CI
#-------------------------------------------------------------------------------
crossings: setup gds
	$(PYTHON) tools/crossings.py doc/crossings.rst

#-------------------------------------------------------------------------------
# Loop model over N from 714 to 858, outside CI
#-------------------------------------------------------------------------------
sweep: setup gds
	for corner in tt slow_cold fast_hot; do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/sweep/$$corner || exit 1; \
	done
	$(PYTHON) tools/sweep.py build/sweep doc/model_sweep.csv

#-------------------------------------------------------------------------------
# Each drawn block's share of the supply figures, outside CI
#-------------------------------------------------------------------------------
partition: setup gds
	$(PYTHON) tools/partition.py doc/supply_partition.rst

#-------------------------------------------------------------------------------
# Supply bench at reltol 1e-5 and with the ripple 0.5 ns later, outside CI
#-------------------------------------------------------------------------------
supply-checks: setup gds
	$(PYTHON) tools/supply_checks.py doc/supply_checks.rst

#-------------------------------------------------------------------------------
# TEST exit and the bias lines' C/gm, outside CI
#-------------------------------------------------------------------------------
settling: setup gds
	$(PYTHON) tools/settling.py

#-------------------------------------------------------------------------------
# Checks
#-------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q

# every configuration runs, and any one that fails fails the target
signoff: gds
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

check: setup tables-check test signoff plots
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
