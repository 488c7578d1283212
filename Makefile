# pinclock: the two commands (README) and the steps they are made of.
# `make lock`: the main job, the whole loop on transistors at tt, and its plot.
# `make test`: the project's sign-off run on each configuration in signoff/, then the list of what
# is still open.
PYTHON ?= python3
CONFIG := signoff/pinclock.toml
# every configuration: signoff/*.toml but the locked limits files they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff/pinclock.sim

.PHONY: setup lock tuning test model bringup
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# `signoff sim` judges every row that names the bench, the model comparison's too, and exits non-zero
# while any of them is open; the main job reads the bench's own figures instead: it fails when the
# run failed or did not lock, and draws the plot when the loop locked.
LOCK_RUN := $(RUNS).loop/spec/loop/tt
lock: setup
	@rm -f $(LOCK_RUN)/command.log
	-signoff sim $(CONFIG) loop --corner tt
	@test -f $(LOCK_RUN)/command.log || { echo "make lock: the loop bench did not run"; exit 1; }
	@! grep -q "^error:" $(LOCK_RUN)/command.log || { echo "make lock: the loop bench failed: see $(LOCK_RUN)/command.log"; exit 1; }
	@grep -qx "locked = 1" $(LOCK_RUN)/command.log || { echo "make lock: the loop did not lock: see $(LOCK_RUN)/command.log"; exit 1; }
	$(PYTHON) doc/plots/plot.py lock $(LOCK_RUN) doc/plots/lock_tt.png "signoff sim $(CONFIG) loop --corner tt"
	@echo "make lock: the loop locked at tt; plot in doc/plots/lock_tt.png"

tuning: setup
	signoff sim $(CONFIG) tuning --corner tt
	$(PYTHON) doc/plots/plot.py tuning $(RUNS).tuning/spec/tuning/tt doc/plots/tuning_tt.png "signoff sim $(CONFIG) tuning --corner tt"

test: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending; exit $$status

# the real-number model: the loop equations' unit test (design review R1) and the smoke test
model:
	$(MAKE) -C model test

# the C bring-up against the logic's RTL and the model: every case, then failures = N
bringup:
	$(MAKE) -C sw cases
