SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := dvcc dibiq_bias dibiq_trim_string dibiq_filter dibiq_shift dibiq_shift_reset dibiq_shift_detect dibiq_core
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build layout extract model rules sim test pytest signoff gmid crossings window plots sweeps offset-budget clean

build:
	$(PYTHON) -m py_compile tools/*.py
	test -s tools/gmid_sg13_hv.csv

# the kit's pcell library writes its preprocessed modules under one fixed name in the temp folder and deletes them,
# so klayout runs in parallel (the fault builds) get a temp folder each
klayout_run = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -t $(1); status=$$?; rm -rf $$tmp; exit $$status

# the core's script draws its children into its own layout and writes every cell
layout:
	@mkdir -p build/gds
	$(call klayout_run,-rd gds=build/gds -r layout/dibiq_core.py)
	@for cell in $(CELLS); do test -s build/gds/$$cell.gds || { echo "no build/gds/$$cell.gds"; exit 1; }; done

# magic writes one device a finger, so signoff/dibiq.toml simulates the netlists with the fingers merged
extract: layout
	$(SIGNOFF) extract signoff/dibiq_core.toml
	@mkdir -p build/merged
	@for cell in $(CELLS); do $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# the model bench compiles its own copy, so a fault in the source is seen at every corner
model:
	@mkdir -p build/model
	openvaf models/dvcc.va -o build/model/dvcc.osdi

rules: layout
	@for cell in dvcc dibiq_bias dibiq_trim_string dibiq_shift dibiq_shift_reset dibiq_shift_detect; do echo "$$cell:"; $(PYTHON) tools/rules.py build/gds/$$cell.gds --cell $$cell || exit 1; done
	@echo "dibiq_filter:"; $(PYTHON) tools/rules.py build/gds/dibiq_filter.gds --cell dibiq_filter --dvcc dvcc
	@echo "dibiq_core:"; $(PYTHON) tools/rules.py build/gds/dibiq_core.gds --cell dibiq_core --dvcc dvcc

doc/layout.png: layout tools/layout_png.py
	$(call klayout_run,-rd gds=build/gds/dibiq_core.gds -rd png=$@ -r tools/layout_png.py)

sim: build
	$(SIGNOFF) sim signoff/dibiq.toml ac --corner tt
	$(SIGNOFF) sim signoff/dibiq.toml noise --corner tt
	$(SIGNOFF) sim signoff/dibiq.toml tran --corner tt

pytest: build
	$(PYTHON) -m pytest -q tests

# every configuration runs whole even after a failed one, and the target fails at the end
signoff: build layout extract model
	@mkdir -p build; status=0; \
	for config in $(RUNS); do \
		$(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).log; \
		verdict=$$(tail -n 1 build/$$(basename $$config .toml).log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$verdict"; status=1 ;; \
		esac; \
	done; \
	echo "pending:"; cat signoff/pending; \
	exit $$status

test: pytest rules signoff

# each block's shortest benches where the locked corners cross, vcm at half the supply
CROSSING_BENCHES := ac stab zphase supply startup trim
CROSSING_CASES := \
	signoff/dibiq.toml:slow_cold:3.6:1.8 \
	crossings/dibiq_crossings.toml:fast_cold:3.6:1.8 \
	signoff/dibiq.toml:fast_hot:3.0:1.5 \
	crossings/dibiq_crossings.toml:slow_low_rc:3.0:1.5 \
	crossings/dibiq_crossings.toml:fast_high_rc:3.6:1.8

crossings: build extract
	@mkdir -p build/crossings; status=0; \
	for case in $(CROSSING_CASES); do \
		IFS=: read config corner supply mid <<< "$$case"; \
		for bench in $(CROSSING_BENCHES); do \
			log=build/crossings/$$corner-$$supply-$$bench.log; \
			$(SIGNOFF) sim $$config $$bench --corner $$corner --at vdd=$$supply --at vcm=$$mid > $$log 2>&1 || status=1; \
			echo "== $$corner vdd=$$supply vcm=$$mid $$bench"; grep -E "^$$bench |^row " $$log; \
		done; \
	done; exit $$status

# both ends of iref and of vcm at every locked corner, outside ci; the ci rows take each end where it binds
WINDOW_CORNERS := tt:1.6:1.7 slow_cold:1.45:1.55 slow_hot:1.45:1.55 fast_hot:1.75:1.85

window: build extract
	@mkdir -p build/window; rm -f build/window/*.log; status=0; \
	for case in $(WINDOW_CORNERS); do \
		IFS=: read corner low high <<< "$$case"; \
		for bench in window:1e5 window600k:6e5; do \
			IFS=: read name freq <<< "$$bench"; \
			$(SIGNOFF) sim signoff/dibiq.toml $$name --corner $$corner --samples 0 --at iref=9e-6,11e-6 --at freq=$$freq \
				> build/window/$$corner-$$name-iref.log 2>&1 || status=1; \
			$(SIGNOFF) sim signoff/dibiq.toml $$name --corner $$corner --samples 0 --at iref=1e-5 --at freq=$$freq --at vcm=$$low,$$high \
				> build/window/$$corner-$$name-vcm.log 2>&1 || status=1; \
		done; \
		$(SIGNOFF) sim signoff/dibiq.toml window_stab --corner $$corner --samples 0 --at iref=9e-6,1e-5,11e-6 \
			> build/window/$$corner-stab.log 2>&1 || status=1; \
		grep -hE "^window" build/window/$$corner-*.log; \
	done; exit $$status

# datasheet curves from the extracted layout; each run empties its spec folder, so its file is copied out first
PLOT_AC_CORNERS := tt slow_cold fast_hot
PLOT_NOISE_CORNERS := tt slow_hot
PLOT_RUNS := $(foreach c,$(PLOT_AC_CORNERS),ac:$(c):ac.txt) $(foreach c,$(PLOT_NOISE_CORNERS),noise:$(c):noise.txt) startup:tt:startup.txt

plots: extract
	@mkdir -p build/plots doc; \
	for run in $(PLOT_RUNS); do \
		IFS=: read bench corner file <<< "$$run"; \
		rm -f build/plots/$$bench-$$corner.txt; \
		echo "$(SIGNOFF) sim signoff/dibiq.toml $$bench --corner $$corner --samples 0"; \
		$(SIGNOFF) sim signoff/dibiq.toml $$bench --corner $$corner --samples 0 > build/plots/$$bench-$$corner.log 2>&1 \
			|| { tail -n 5 build/plots/$$bench-$$corner.log; exit 1; }; \
		grep -E "^$$bench |^row " build/plots/$$bench-$$corner.log; \
		cp build/signoff/dibiq.sim.$$bench/spec/$$bench/$$corner/$$file build/plots/$$bench-$$corner.txt || exit 1; \
	done
	$(PYTHON) tools/plots.py lp doc/lp_response.png $(foreach c,$(PLOT_AC_CORNERS),$(c)=build/plots/ac-$(c).txt) --date $$(date +%F)
	$(PYTHON) tools/plots.py noise doc/noise_density.png $(foreach c,$(PLOT_NOISE_CORNERS),$(c)=build/plots/noise-$(c).txt) --date $$(date +%F)
	$(PYTHON) tools/plots.py startup doc/startup.png tt=build/plots/startup-tt.txt --date $$(date +%F)

# thd of the model at every corner with the transistor points, outside ci; each run empties its spec
# folder, so the csv files are copied out first, and a failed corner fails the target after the rest
SWEEP_CORNERS := tt slow_cold slow_hot fast_hot
SWEEP_RUN := build/signoff/dibiq_sweeps.sim.sweep/spec/sweep

sweeps: extract
	@mkdir -p build/sweeps doc; rm -f build/sweeps/failed build/sweeps/thd.csv build/sweeps/compare.csv; status=0; \
	for corner in $(SWEEP_CORNERS); do \
		rm -f build/sweeps/sweep-$$corner.csv build/sweeps/compare-$$corner.csv; \
		echo "$(SIGNOFF) sim sweeps/dibiq_sweeps.toml sweep --corner $$corner --samples 0"; \
		if $(SIGNOFF) sim sweeps/dibiq_sweeps.toml sweep --corner $$corner --samples 0 > build/sweeps/sweep-$$corner.log 2>&1 \
			&& cp $(SWEEP_RUN)/$$corner/sweep.csv build/sweeps/sweep-$$corner.csv \
			&& cp $(SWEEP_RUN)/$$corner/compare.csv build/sweeps/compare-$$corner.csv; then \
			grep -E "^sweep " build/sweeps/sweep-$$corner.log; \
		else \
			echo "$$corner: see build/sweeps/sweep-$$corner.log" | tee -a build/sweeps/failed; \
			tail -n 5 build/sweeps/sweep-$$corner.log; status=1; \
		fi; \
	done; \
	if [ $$status -ne 0 ]; then echo "failed corners:"; cat build/sweeps/failed; exit 1; fi
	$(PYTHON) tools/sweeps.py merge build/sweeps $(SWEEP_CORNERS) > build/sweeps/compare.md
	$(PYTHON) tools/sweeps.py plot build/sweeps doc/thd_amplitude.png doc/thd_frequency.png --date $$(date +%F)
	@cat build/sweeps/compare.md

# expected lp offset sigma from dc sensitivities at tt, outside ci, on each view; each run empties its
# spec folder, so its outputs are copied out first
OFFSET_VIEWS ?= extracted schematic
OFFSET_RUN := build/signoff/dibiq_offset.sim.offset_budget/spec/offset_budget/tt
OFFSET_FILES := offset_budget.csv offset_groups.csv offset_budget.md

offset-budget: extract
	@mkdir -p build/offset; \
	for view in $(OFFSET_VIEWS); do \
		case $$view in extracted) flag= ;; schematic) flag=--schematic ;; *) echo "unknown view $$view"; exit 1 ;; esac; \
		rm -rf build/offset/$$view; mkdir -p build/offset/$$view; \
		echo "$(SIGNOFF) sim sweeps/dibiq_offset.toml offset_budget --corner tt --samples 0 $$flag"; \
		$(SIGNOFF) sim sweeps/dibiq_offset.toml offset_budget --corner tt --samples 0 $$flag > build/offset/$$view.log 2>&1 \
			|| { tail -n 5 build/offset/$$view.log; exit 1; }; \
		grep -E "^offset_budget " build/offset/$$view.log; \
		for file in $(OFFSET_FILES); do cp $(OFFSET_RUN)/$$file build/offset/$$view/ || exit 1; done; \
	done

gmid:
	$(PYTHON) tools/gmid.py

clean:
	rm -rf build
