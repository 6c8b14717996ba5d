# ============================================================================
# Makefile    SAFLO build, main job, tests and review runs
# ============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
RTL      := rtl/saflo_sar_cosim.sv rtl/saflo_sar.sv
MODEL    := model/saflo_model_tb.sv model/saflo_core_model.sv rtl/saflo_sar.sv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist logic layout model plots staircase test pytest signoff pending review review-crossings \
        review-convergence review-staircase-convergence review-staircase-array-convergence \
        review-staircase-setting review-calibration-repair review-dynamic review-antenna review-core-offset-convergence \
        logic-check cosim-smoke clean

all: netlist logic layout model

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem needs its own folder in HOME, and every run keeps its undo buffer in
# memory so that runs started in the same second do not collide. xschem keeps
# only the last --tcl option, so the settings go in one.
XSCHEMTCL := set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEMTCL)' \
	    -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem missed a symbol in $*"; rm -f $@; exit 1; }

build/xschem/comparator.spice: xschem/vcdl_stage.sch xschem/vcdl_stage.sym \
    xschem/arbiter.sch xschem/arbiter.sym

logic: build/saflo_sar.vvp

# Magic stops a script at its first error, before the GDS is written
layout: build/gds/comparator.gds build/gds/cdac_array.gds

build/gds/comparator.gds: layout/comparator.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl \
	    < /dev/null > build/gds/comparator.log 2>&1
	@test -s $@ || { echo "magic wrote no layout, see build/gds/comparator.log"; exit 1; }

build/gds/cdac_array.gds: layout/cdac_array.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac_array.tcl \
	    < /dev/null > build/gds/cdac_array.log 2>&1
	@test -s $@ || { echo "magic wrote no layout, see build/gds/cdac_array.log"; exit 1; }

build/saflo_sar.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# The mux bus of the model holds its charge when no column is selected (LATCH).
# Verilator's model runs under its own main, which drives the clock, and is
# linked with link-time optimization (8 % off a ramp, the same records).
model: build/model/saflo_model build/model/saflo_model.vvp

build/model/saflo_model: $(MODEL) model/saflo_model_main.cpp
	@mkdir -p build/model
	verilator --cc --exe --build --timing -O3 --x-assign fast --x-initial fast -CFLAGS '-O2 -flto' -LDFLAGS '-O2 -flto' \
	    -Wno-LATCH -Wno-WIDTHTRUNC -Wno-WIDTHEXPAND \
	    --top-module saflo_model_tb -Mdir build/model/obj -o saflo_model $(MODEL) model/saflo_model_main.cpp \
	    > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }
	cp build/model/obj/saflo_model $@

build/model/saflo_model.vvp: $(MODEL)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL)

# ----------------------------------------------------------------------------
# Staircase at the typical corner, while working
# ----------------------------------------------------------------------------

# signoff sim exits non-zero while a row of the bench is still pending (the
# model's agreement), so the target fails only when the staircase printed no figures
staircase: netlist logic
	-signoff sim signoff/saflo.toml staircase --corner tt --samples 0 --out build/signoff/main
	@log=build/signoff/main/spec/staircase/tt/command.log; \
	    grep -q '^inl_lsb = ' $$log 2>/dev/null || { echo "staircase: no figures, see $$log"; exit 1; }; \
	    sed -n '/^Staircase at/,$$p' $$log

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: pytest logic-check signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# signoff shares its cores out among the planted faults that run at once,
# so with three faults the 200-sample calibration fault would run on a third
# of them; twice the core count keeps every core busy to the end.
SIGNOFF_JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))

signoff: netlist logic layout model
	@set -e; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; signoff run $$config -j $(SIGNOFF_JOBS); done

pending:
	@echo "== signoff/pending"; cat signoff/pending

# ----------------------------------------------------------------------------
# Design-review runs, recorded under review/results
# ----------------------------------------------------------------------------


review: netlist logic
	@mkdir -p review/results
	@while read -r bench corner extra; do \
	    case "$$bench" in ''|\#*) continue;; esac; \
	    tag=$$(echo "$$extra" | sed 's/--at //; s/--//; s/[ =]//g'); \
	    out=review/results/$$bench.$$corner$${tag:+.$$tag}.txt; \
	    echo "== $$bench at $$corner $$extra"; \
	    if signoff sim review/review.toml $$bench --corner $$corner $$extra > $$out 2>&1; \
	    then echo "   ran, see $$out"; else echo "   FAILED, see $$out"; fi; \
	    done < review/runs.txt

# Crossings of the specification's ranges, one run each, on two cores
review-crossings: netlist logic
	@mkdir -p review/results/crossings
	@while read -r bench corner extra; do \
	    case "$$bench" in ''|\#*) continue;; esac; \
	    tag=$$(echo "$$extra" | sed 's/--at //; s/--//; s/[ =]//g'); \
	    out=review/results/crossings/$$bench.$$corner$${tag:+.$$tag}.txt; \
	    echo "== $$bench at $$corner $$extra"; \
	    if signoff sim review/review.toml $$bench --corner $$corner $$extra -j 2 \
	        --out build/signoff/crossings.$$bench.$$corner$${tag:+.$$tag} > $$out 2>&1; \
	    then echo "   ran, see $$out"; else echo "   FAILED, see $$out"; fi; \
	    done < review/crossings.txt

# Convergence of the tracking bench. Every setting gets its own copy of the
# bench with the method line and the maximum step replaced, run one at a time
# so that the CPU time is that of one core.
CONVERGENCE := build/review/convergence

review-convergence: netlist
	@rm -rf $(CONVERGENCE); mkdir -p $(CONVERGENCE) review/results/convergence
	@config=$(CONVERGENCE)/convergence.toml; \
	    printf 'include = "review/review.toml"\n' > $$config; \
	    while read -r setting corner tmax options; do \
	    case "$$setting" in ''|\#*) continue;; esac; \
	    deck=$(CONVERGENCE)/tracking_$$setting.sp; \
	    if [ ! -f $$deck ]; then \
	        sed -e "s/^\.option method=.*/.option $$options/" \
	            -e "s/^tran 1n 3\.635u .*/tran 1n 3.635u 0 $$tmax/" \
	            -e "s/^print track_err_lsb$$/&\nrusage time tranpoints traniter/" benches/tracking.sp > $$deck; \
	        printf '\n[[bench]]\nname = "tracking_%s"\ndeck = "%s"\n' $$setting $$deck >> $$config; \
	    fi; \
	    grep -qx ".option $$options" $$deck && grep -qx "tran 1n 3.635u 0 $$tmax" $$deck || \
	        { echo "$$setting: no method line or transient replaced, or the name reused"; exit 1; }; \
	    done < review/convergence.txt
	@while read -r setting corner tmax options; do \
	    case "$$setting" in ''|\#*) continue;; esac; \
	    out=review/results/convergence/tracking.$$corner.$$setting.txt; \
	    echo "== $$setting at $$corner: tmax $$tmax, $$options"; \
	    echo "setting: tmax $$tmax, $$options" > $$out; \
	    if /usr/bin/time -a -o $$out -f 'run time: %U s CPU, %e s wall' \
	        signoff sim $(CONVERGENCE)/convergence.toml tracking_$$setting --corner $$corner -j 2 \
	        --out build/signoff/convergence.$$setting.$$corner >> $$out 2>&1; \
	    then echo "   ran, see $$out"; else echo "   FAILED, see $$out"; fi; \
	    grep -h "^Total analysis time\|^Transient timepoints" \
	        build/signoff/convergence.$$setting.$$corner/spec/tracking_$$setting/$$corner/run.log >> $$out; \
	    done < review/convergence.txt

# Convergence table of a run list: every run at a corner against the first
# run listed there. Arguments: list, run folder, table, target name.
define convergence_table
	@out=$(3); \
	    echo "# Written by make $(4) (python3 -m saflo.convergence)" > $$out; \
	    for corner in $$(awk '!/^#/ && NF {print $$2}' $(1) | uniq); do \
	    logs=$$(awk -v c=$$corner '!/^#/ && $$2 == c {print $$1}' $(1) | \
	        while read -r bench; do echo $(2)/$$bench.$$corner/spec/$$bench/$$corner/staircase_run.log; done); \
	    echo "== $$corner" >> $$out; $(PYTHON) -m saflo.convergence $$logs >> $$out 2>&1 || echo "   FAILED at $$corner"; \
	    done; cat $$out
endef

# Convergence of the staircase: each run of the list on one core, then every
# run at a corner against the first run listed there
STAIRCASE_RUNS := build/signoff/staircase_convergence

review-staircase-convergence: netlist logic layout
	@mkdir -p review/results/staircase_convergence
	@while read -r bench corner; do \
	    case "$$bench" in ''|\#*) continue;; esac; \
	    echo "== $$bench at $$corner"; \
	    signoff sim review/staircase_convergence.toml $$bench --corner $$corner --samples 0 -j 1 \
	        --out $(STAIRCASE_RUNS)/$$bench.$$corner > review/results/staircase_convergence/$$bench.$$corner.txt 2>&1 \
	        || echo "   FAILED, see review/results/staircase_convergence/$$bench.$$corner.txt"; \
	    done < review/staircase_convergence.txt
	$(call convergence_table,review/staircase_convergence.txt,$(STAIRCASE_RUNS),review/results/staircase_convergence.txt,review-staircase-convergence)

# The chosen setting against its reference on the drawn array, at the three
# corners, every run at once on one core each
ARRAY_RUNS := build/signoff/staircase_convergence_array

review-staircase-array-convergence: netlist logic layout model
	@mkdir -p review/results/staircase_convergence_array
	@grep -v '^#' review/staircase_convergence_array.txt | awk 'NF' | { while read -r bench corner; do \
	    echo "== $$bench at $$corner"; \
	    ( signoff sim review/staircase_convergence.toml $$bench --corner $$corner --samples 0 -j 1 \
	        --out $(ARRAY_RUNS)/$$bench.$$corner > review/results/staircase_convergence_array/$$bench.$$corner.txt 2>&1 \
	        || echo "   FAILED, see review/results/staircase_convergence_array/$$bench.$$corner.txt" ) & \
	    done; wait; }
	$(call convergence_table,review/staircase_convergence_array.txt,$(ARRAY_RUNS),review/results/staircase_convergence_array.txt,review-staircase-array-convergence)

# The staircase as CI runs it, at the three corners at once, judged against
# the recorded reltol 1e-5 runs of commit c5c6395 on continuous codes, with
# every differing code placed against its transition
SETTING_RUNS := build/signoff/staircase_setting
YARDSTICK    := review/results/staircase_yardstick

review-staircase-setting: netlist logic layout model
	@mkdir -p $(SETTING_RUNS)
	@for corner in tt ss_cold ff_hot; do \
	    ( signoff sim signoff/saflo.toml staircase --corner $$corner --samples 0 -j 1 \
	        --out $(SETTING_RUNS)/$$corner > $(SETTING_RUNS)/$$corner.txt 2>&1 \
	        || echo "   FAILED, see $(SETTING_RUNS)/$$corner.txt" ) & \
	    done; wait
	@out=review/results/staircase_setting.txt; \
	    echo "# Written by make review-staircase-setting (python3 -m saflo.convergence --codes)" > $$out; \
	    for corner in tt ss_cold ff_hot; do \
	    echo "== $$corner" >> $$out; \
	    grep -h '^Staircase at\|^transient took' $(SETTING_RUNS)/$$corner/spec/staircase/$$corner/command.log >> $$out; \
	    $(PYTHON) -m saflo.convergence --codes $(YARDSTICK)/stair_r5.$$corner.txt \
	        $(SETTING_RUNS)/$$corner/spec/staircase/$$corner/staircase_run.log >> $$out 2>&1 \
	        || echo "   FAILED at $$corner"; \
	    done; cat $$out

# Calibration over the 200 samples at ss_cold, on the design and on a copy
# whose 512 LSB bank is one unit short, which raw DNL fails and the
# redundancy covers
CALIBRATION_RUNS := build/review/calibration
VARIANT          := $(CALIBRATION_RUNS)/bank512_short
REVIEW_JOBS      ?= $(shell nproc)

calibration_run = signoff sim signoff/saflo.toml calibration --corner $(1) --samples 200 \
    -j $(REVIEW_JOBS) --out $(2) > $(2).txt 2>&1 || { echo "   FAILED, see $(2).txt"; exit 1; }

review-calibration-repair: netlist logic layout model
	@rm -rf $(CALIBRATION_RUNS)/ss_cold $(VARIANT); mkdir -p $(VARIANT)/tree
	@git ls-files -z | xargs -0 cp --parents -t $(VARIANT)/tree
	@cd $(VARIANT)/tree && patch -s -p1 < $(CURDIR)/review/variants/bank512_short.patch
	@$(MAKE) -C $(VARIANT)/tree netlist logic layout model > $(VARIANT)/build.log 2>&1 \
	    || { echo "   FAILED, see $(VARIANT)/build.log"; exit 1; }
	@echo "== calibration at ss_cold, design"; $(call calibration_run,ss_cold,$(CURDIR)/$(CALIBRATION_RUNS)/ss_cold)
	@echo "== calibration at ss_cold, 512 LSB bank one unit short"; \
	    cd $(VARIANT)/tree && $(call calibration_run,ss_cold,$(CURDIR)/$(VARIANT)/runs)
	@out=review/results/calibration_repair.txt; \
	    echo "# Written by make review-calibration-repair (review/calibration_summary.py)" > $$out; \
	    $(PYTHON) review/calibration_summary.py repair $(CALIBRATION_RUNS)/ss_cold $(VARIANT)/runs >> $$out \
	        || { rm -f $$out; exit 1; }; \
	    cat $$out
	$(PYTHON) doc/plots/sine_spectrum.py --runs $(VARIANT)/runs --out doc/plots/sine_repair.png \
	    --title "512 LSB bank one unit short" --target "make review-calibration-repair"

# A coherent sine on the model over the 200 calibration samples at ss_cold
# and tt, with the core power of the staircase at each corner for the figure
# of merit. The calibration rows are judged at ss_cold alone, so at tt
# signoff sim may exit 1 on a missed row; the summary then requires all 200
# samples with every figure, so a crashed or cut-short run still fails.
review-dynamic: netlist logic layout model
	@rm -rf $(CALIBRATION_RUNS)/ss_cold $(CALIBRATION_RUNS)/tt $(CALIBRATION_RUNS)/staircase_*
	@mkdir -p $(CALIBRATION_RUNS)
	@for corner in ss_cold tt; do echo "== staircase at $$corner"; \
	    signoff sim signoff/saflo.toml staircase --corner $$corner --samples 0 -j 1 \
	    --out $(CALIBRATION_RUNS)/staircase_$$corner > $(CALIBRATION_RUNS)/staircase_$$corner.txt 2>&1 & done; \
	    echo "== calibration at ss_cold"; $(call calibration_run,ss_cold,$(CALIBRATION_RUNS)/ss_cold); \
	    echo "== calibration at tt"; signoff sim signoff/saflo.toml calibration --corner tt --samples 200 \
	        -j $(REVIEW_JOBS) --out $(CALIBRATION_RUNS)/tt > $(CALIBRATION_RUNS)/tt.txt 2>&1 \
	        || echo "   signoff sim exited $$? at tt, see $(CALIBRATION_RUNS)/tt.txt"; \
	    wait; for corner in ss_cold tt; do \
	    grep -q '^core_power_uw = ' $(CALIBRATION_RUNS)/staircase_$$corner/spec/staircase/$$corner/command.log \
	    || { echo "   FAILED, see $(CALIBRATION_RUNS)/staircase_$$corner.txt"; exit 1; }; done
	@out=review/results/dynamic.txt; \
	    echo "# Written by make review-dynamic (review/calibration_summary.py)" > $$out; \
	    $(PYTHON) review/calibration_summary.py dynamic $(CALIBRATION_RUNS)/ss_cold $(CALIBRATION_RUNS)/tt \
	        --corners ss_cold tt --power-logs $(CALIBRATION_RUNS)/staircase_ss_cold/spec/staircase/ss_cold/command.log \
	        $(CALIBRATION_RUNS)/staircase_tt/spec/staircase/tt/command.log >> $$out \
	        || { rm -f $$out; exit 1; }; \
	    cat $$out
	$(PYTHON) doc/plots/sine_spectrum.py --runs $(CALIBRATION_RUNS)/ss_cold

# The core-level trip run of the staircase at each corner, rerun with reltol
# ten times tighter (bypass off as in the deck) in the same folder, with the
# init file that signoff gave the bench's ngspice
OFFSET_RUNS   := build/review/core_offset
OFFSET_RELTOL := 3e-6
OFFSET_TIGHT  := 3e-7

review-core-offset-convergence: netlist logic layout model
	@rm -rf $(OFFSET_RUNS); mkdir -p $(OFFSET_RUNS)
	@for corner in tt ss_cold ff_hot; do \
	    ( signoff sim signoff/saflo.toml staircase --corner $$corner --samples 0 -j 1 \
	        --out $(OFFSET_RUNS)/$$corner > $(OFFSET_RUNS)/$$corner.txt 2>&1; \
	      cd $(OFFSET_RUNS)/$$corner/spec/staircase/$$corner && \
	      sed 's/^\.option method=gear reltol=$(OFFSET_RELTOL) bypass=0$$/.option method=gear reltol=$(OFFSET_TIGHT) bypass=0/' \
	          core_offset.sp > core_offset_tight.sp && grep -q '^\.option .*reltol=$(OFFSET_TIGHT) ' core_offset_tight.sp && \
	      SPICE_USERINIT_DIR=$(CURDIR)/$(OFFSET_RUNS)/$$corner/spice \
	          ngspice -b core_offset_tight.sp > core_offset_tight.log 2>&1 ) & \
	    done; wait
	@out=review/results/core_offset_convergence.txt; \
	    echo "# Written by make review-core-offset-convergence (review/core_offset_convergence.py)" > $$out; \
	    status=0; for corner in tt ss_cold ff_hot; do run=$(OFFSET_RUNS)/$$corner/spec/staircase/$$corner; \
	    echo "== $$corner" >> $$out; \
	    $(PYTHON) review/core_offset_convergence.py $$run/core_offset.log $$run/core_offset_tight.log \
	        $$run/command.log >> $$out 2>&1 || { echo "   does not hold or FAILED at $$corner"; status=1; }; \
	    done; cat $$out; exit $$status

# Magic's antenna check on every drawn cell, recorded. A planted cell with
# one gate on a large metal1 plate (tests/cases/antenna_plant.tcl) must be
# listed first; a run that does not finish, or lists an area on a drawn
# cell, fails.
ANTENNA_CELLS := comparator cdac_array
ANTENNA_WORK  := build/review/antenna
antenna_check = ( cd $(ANTENNA_WORK)/$(1) && CELL=$(1) GDS=$(2) magic -dnull -noconsole -rcfile $(MAGICRC) \
    $(CURDIR)/review/antenna.tcl < /dev/null ) > $(ANTENNA_WORK)/$(1)/magic.log 2>&1 \
    && grep -q '^antennacheck finished' $(ANTENNA_WORK)/$(1)/magic.log \
    && ! grep -q 'Cannot run antenna checks' $(ANTENNA_WORK)/$(1)/magic.log \
    || { echo "   FAILED, the check did not run to its end, see $(ANTENNA_WORK)/$(1)/magic.log"; exit 1; }
antenna_areas = $$(sed -n 's/^antenna feedback areas: \([0-9]*\)$$/\1/p' $(ANTENNA_WORK)/$(1)/magic.log)

review-antenna: layout
	@rm -rf $(ANTENNA_WORK); mkdir -p $(ANTENNA_WORK)/antenna_plant
	@echo "== antenna check of the planted violation"; \
	    ( cd $(ANTENNA_WORK)/antenna_plant && magic -dnull -noconsole -rcfile $(MAGICRC) \
	        $(CURDIR)/tests/cases/antenna_plant.tcl < /dev/null > draw.log 2>&1 ); \
	    $(call antenna_check,antenna_plant,$(CURDIR)/$(ANTENNA_WORK)/antenna_plant/antenna_plant.gds); \
	    areas=$(call antenna_areas,antenna_plant); \
	    [ -n "$$areas" ] && [ "$$areas" -gt 0 ] \
	        || { echo "   FAILED, the planted violation was not listed"; exit 1; }; \
	    echo "   listed, $$areas feedback areas"
	@set -e; for cell in $(ANTENNA_CELLS); do mkdir -p $(ANTENNA_WORK)/$$cell; \
	    out=review/results/$${cell}_antenna.txt; \
	    echo "== antenna check of $$cell"; \
	    $(call antenna_check,$$cell,$(CURDIR)/build/gds/$$cell.gds); \
	    { echo "# Written by make review-antenna (review/antenna.tcl): gds read build/gds/$$cell.gds,"; \
	      echo "# load $$cell, extract all, antennacheck with debug, feedback areas counted"; echo; \
	      cat $(ANTENNA_WORK)/$$cell/magic.log; } > $$out; \
	    areas=$(call antenna_areas,$$cell); \
	    [ "$$areas" = 0 ] || { echo "   FAILED, $${areas:-no count of} feedback areas, see $$out"; exit 1; }; \
	    echo "   finished, no violation, see $$out"; done

# Datasheet plots from the last sign-off run in build/signoff
plots:
	$(PYTHON) doc/plots/layouts.py
	$(PYTHON) doc/plots/staircase_error.py
	$(PYTHON) doc/plots/calibration_dnl.py
	$(PYTHON) doc/plots/comparator_corners.py

logic-check: logic
	$(MAKE) -C tests/logic

cosim-smoke: logic
	cd build && timeout 300 ngspice -b ../tests/cases/cosim_smoke.sp

clean:
	rm -rf build
