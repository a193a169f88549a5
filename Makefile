# kindemod make targets

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CONFIG ?= signoff/kindemod.toml
BENCH ?= demod
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pending sim demo plot tools-plot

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

# demodulated transfer curve at tt in both ranges, with its plot
demo: tools-plot
	signoff sim $(CONFIG) demod --corner tt
	$(MAKE) plot

plot: tools-plot
	tclsh doc/plot_demod.tcl build/signoff/kindemod.sim.demod/spec/demod/tt doc/demod_tt.png

tools-plot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
