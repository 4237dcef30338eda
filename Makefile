#-------------------------------------------------------------------------------
# Makefile  Guntra build, lock run and checks
#-------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/guntra.toml
JOBS    ?= $(shell nproc)
LOCKRUN := build/signoff/guntra.sim.lock/spec/lock/tt

.PHONY: setup tables tables-check lock test signoff check clean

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
# Typical-corner lock
#-------------------------------------------------------------------------------
lock: setup
	mkdir -p build
	signoff sim $(CONFIG) lock --corner tt | tee build/lock_tt.txt
	grep -q "settle_us" build/lock_tt.txt
	$(PYTHON) tools/plot_lock.py $(LOCKRUN) doc/plots/lock_tt.png

#-------------------------------------------------------------------------------
# Checks
#-------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG) -j $(JOBS)

check: setup tables-check test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
