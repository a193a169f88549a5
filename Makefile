# kindemod make targets

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CONFIG ?= signoff/kindemod.toml
BENCH ?= demod
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pending sim demo doc-plots tools-plot crossings

# what CI runs
test: unit signoff pending

unit:
	tclsh tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# demodulated transfer curve at tt in both ranges, plotted under build/demo
demo: tools-plot
	signoff sim $(CONFIG) demod --corner tt --out build/demo
	tclsh doc/plot_demod.tcl build/demo/spec/demod/tt build/demo/demod_tt.png

# every channel and block bench once at each crossing, outside CI
CROSSING_BENCHES := demod settle noise offset supply stab range startup pgaac coreop coretran lpfac
CROSSING_CORNERS := ff_cold ff_hot_low ss_cold_high ss_hot_high tt_rc_wcs tt_rc_bcs ss_cold_rc_bcs ss_hot_rc_bcs ff_hot_rc_wcs
JOBS ?= 6

crossings:
	rm -rf build/crossings
	mkdir -p $(addprefix build/crossings/,$(CROSSING_CORNERS))
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- netlist benches signoff crossings || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d)" > build/crossings/RUN
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
		xargs -P $(JOBS) -n 2 sh -c 'signoff sim crossings/crossings.toml $$1 --corner $$0 --samples 0 --out build/crossings/$$0/$$1 > build/crossings/$$0/$$1.log 2>&1; true'
	tclsh doc/crossings.tcl build/crossings doc/crossings.rst

# the committed plots, remade
doc-plots: demo
	cp build/demo/demod_tt.png doc/demod_tt.png

tools-plot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

# own measurement of LU.b and the wide-metal spacing rules on the core
.PHONY: rules
rules: build/core/core.gds
	tclsh rules/check.tcl build/core/core.gds core
