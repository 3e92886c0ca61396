# niala-mdac: make targets
#   make test      the project's own tests (trim procedure); the README's test command
#   make stage     the whole stage doing its job at the typical corner (job bench)
#   make signoff   the sign-off run of every configuration in signoff/ (minutes)
#   make plots     redraw docs/plots/*.png from the last signoff run (build/signoff/mdac)

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test stage signoff lock plots clean

test:
	$(PYTHON) -m pytest -q tests

stage:
	$(SIGNOFF) sim signoff/mdac.toml job --corner typ

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff:
	@set -e; for c in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$c; done

clean:
	rm -rf build

plots:
	$(PYTHON) docs/plots/make_plots.py build/signoff/mdac
