# ---------------------------------------------------------------------------
# Makefile: make targets of niala-mdac
# ---------------------------------------------------------------------------
#   make test      the project's own tests (trim procedure); the README's test command
#   make stage     the whole stage doing its job at the typical corner (job bench)
#   make signoff   the sign-off run of every configuration in signoff/ (minutes)
#   make review    the benches that no row of signoff run uses, and the row benches
#                  of one corner, nominal at all five corners (signoff sim, one
#                  folder a bench: build/signoff/mdac.sim.BENCH; tens of minutes)
#   make plots     redraw doc/plots/*.png from the last signoff run (build/signoff/mdac)
#   make results   print the Datasheet's result tables from those runs
#   make layout    the drawn core: build/layout/CELL.gds from layout/CELL.tcl (Magic)
#   make logic     the logic's Icarus benches (build/logic): failures, reset_unknowns
#   make flow      the logic through the kit's OpenROAD flow and OpenSTA (build/flow)
#   make model-long  the model on 16384 points at each corner of the last signoff
#                  run, from the terms its model bench took (build/signoff/mdac)
#   make trim-range  the trim bench at the twelve crossings of 1.08 and 1.32 V,
#                  -40 and 85 C with tt, ss and ff MOS (passives paired as in the
#                  five corners), and ss at -40 C, 1.14 and 1.2 V
#                  (build/signoff/trim_range.*; about 15 minutes on 8 cores)

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

REVIEW := power offset noise gres cgd headroom bias_vdd metastable sacomp_speed bootsw clkgen

.PHONY: test stage signoff review lock plots results clean layout logic flow model-long trim-range

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := mdac_caps ppfamp

test:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) rtl/logic.py

flow:
	bash flow/run.sh

# the job bench at typ; its log (trim codes as they are measured, the
# conversion under way, each level's code and residue) is followed live
STAGE_LOG := build/signoff/mdac.sim.job/spec/job/typ/command.log
stage:
	@rm -f $(STAGE_LOG)
	@$(SIGNOFF) sim -j 1 signoff/mdac.toml job --corner typ & pid=$$!; \
	 while [ ! -f $(STAGE_LOG) ] && kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	 [ -f $(STAGE_LOG) ] && tail --pid=$$pid -n +1 -f $(STAGE_LOG); \
	 wait $$pid

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff:
	@set -e; for c in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$c; done

review:
	@set -e; for b in $(REVIEW); do $(SIGNOFF) sim signoff/mdac.toml $$b --samples 0; done

clean:
	rm -rf build

plots:
	$(PYTHON) doc/plots/make_plots.py build/signoff/mdac build/signoff/mdac.sim.gres

results:
	$(PYTHON) doc/results_table.py build/signoff/mdac $(addprefix build/signoff/mdac.sim.,$(REVIEW))

model-long:
	$(PYTHON) -m model.long build/signoff/mdac 16384

# the corner's process and passives, with the supply and temperature moved
# (both runs go to the end; a condition where the trim finds no code fails
# the target after them)
trim-range:
	@st=0; \
	 $(SIGNOFF) sim -j $(JOBS) --out build/signoff/trim_range.crossings signoff/mdac.toml trim \
	   --corner typ,slow_cold,fast_cold --at vdd=1.08,1.32 --at temp=-40,85 --samples 0 || st=1; \
	 $(SIGNOFF) sim -j $(JOBS) --out build/signoff/trim_range.ss_cold signoff/mdac.toml trim \
	   --corner slow_cold --at vdd=1.14,1.2 --samples 0 || st=1; \
	 exit $$st

layout: $(LAYOUTS:%=build/layout/%.gds)

# ppfamp: Magic leaves nSD and EXTBlock out of its rhigh; layout/gds_fix.py
# adds them. The run fails unless the script reached its end.
build/layout/ppfamp.gds: layout/ppfamp.tcl layout/gds_fix.py
	@mkdir -p build/layout
	rm -f build/layout/ppfamp.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ppfamp.tcl < /dev/null > ppfamp.magic.log 2>&1
	@grep -q "^ppfamp.tcl: wrote" build/layout/ppfamp.magic.log || { grep -i -A3 error build/layout/ppfamp.magic.log; exit 1; }
	klayout -b -r layout/gds_fix.py -rd gds=build/layout/ppfamp.gds

# one Magic batch run a drawn cell, in build/layout; Magic exits 0 on a
# script error, so the run fails unless the script reached its last line
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > $*.magic.log 2>&1
	@grep -q "^$*.tcl: wrote" build/layout/$*.magic.log || { grep -i -A3 error build/layout/$*.magic.log; exit 1; }
