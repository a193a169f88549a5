# kindemod make targets

export PDK_ROOT ?= /opt/pdk
# the machine may set PDK to another kit; this project has one
export PDK := ihp-sg13g2

CONFIG ?= signoff/kindemod.toml
BENCH ?= demod
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := core bias lpfamp lpfnet

.PHONY: test unit signoff pending sim demo doc-plots datasheet-plots datasheet-figures tools-plot crossings rules layout layout-plot extracted \
	model model-params records records-linearity records-noise records-spectrum

# what CI runs
test: unit rules signoff pending

unit:
	tclsh tests/all.tcl

# The configurations run side by side, each into its own log, because the core's
# benches on its rc extraction take most of the run; their logs are printed in turn,
# and a run that left no exit status fails.
signoff: layout extracted model
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/logs/signoff-$$name.log build/logs/signoff-$$name.rc; \
		( signoff run $$config > build/logs/signoff-$$name.log 2>&1; \
			echo $$? > build/logs/signoff-$$name.rc ) & \
	done; \
	wait; \
	failed=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/logs/signoff-$$name.log; \
		status=$$(cat build/logs/signoff-$$name.rc 2>/dev/null); \
		[ "$$status" = 0 ] || { echo "signoff run $$config: exit status '$$status'"; failed=1; }; \
	done; \
	exit $$failed

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one bench at one corner, while designing
sim: layout extracted model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Demodulated transfer curve at tt in the three ranges, plotted under build/demo.
# Only the channel's inputs are built, side by side.
demo:
	@$(MAKE) --no-print-directory -j4 tools-plot model $(foreach block,$(DRAWN),build/$(block)/$(block).gds) \
		build/extracted/core_merged.spice build/extracted/lpfamp_merged.spice
	signoff sim $(CONFIG) demod --corner tt --out build/demo
	tclsh doc/plot_demod.tcl build/demo/spec/demod/tt build/demo/demod_tt.png

# every channel and block bench once at each crossing, outside CI
CROSSING_BENCHES := demod settle noise offset supply stab range startup powerup ratiox trim pgaac coreop lpfac phtrim
CROSSING_CORNERS := ff_cold ff_hot_low ss_cold_high ss_hot_high tt_rc_wcs tt_rc_bcs ss_cold_rc_bcs ss_hot_rc_bcs ff_hot_rc_wcs
JOBS ?= 6

crossings: layout extracted model
	rm -rf build/crossings
	mkdir -p $(addprefix build/crossings/,$(CROSSING_CORNERS))
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- netlist benches signoff crossings || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d)" > build/crossings/RUN
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
		xargs -P $(JOBS) -n 2 sh -c 'signoff sim crossings/crossings.toml $$1 --corner $$0 --samples 0 --out build/crossings/$$0/$$1 > build/crossings/$$0/$$1.log 2>&1; true'
	tclsh doc/crossings.tcl build/crossings doc/crossings.rst

# the committed plots, remade
doc-plots: demo
	tclsh doc/plot_demod.tcl build/demo/spec/demod/tt doc/demod_tt.png \
		"kindemod demodulated reading at tt, signoff sim on commit $$(git rev-parse --short HEAD)"

# the datasheet plots: start-up at tt, and span and gain at the locked corners.
# The gains are read from the model runs of make model-params, not rerun here.
# signoff sim exits non-zero when a row misses (function_typ off tt), so its exit
# code is only reported, and a plot fails on any figure or waveform it lacks.
datasheet-plots: tools-plot layout extracted model
	rm -rf build/dsplots
	mkdir -p build/dsplots
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" > build/dsplots/RUN
	{ for corner in $(MODEL_CORNERS); do echo signoff/kindemod.toml demod $$corner; done; \
	  echo signoff/kindemod.toml startup tt; echo doc/plots/dsplots.toml startup_wave tt; } | \
		xargs -P 3 -n 3 sh -c 'signoff sim $$0 $$1 --corner $$2 --out build/dsplots/$$1/$$2 > build/dsplots/$$1-$$2.log 2>&1 \
			|| echo "note: signoff sim $$1 --corner $$2 exited non-zero, see build/dsplots/$$1-$$2.log"'
	tclsh doc/plot_startup.tcl build/dsplots/startup/tt/spec/startup/tt build/dsplots/startup_wave/tt/spec/startup_wave/tt \
		doc/startup.png "$$(cat build/dsplots/RUN), make datasheet-plots: signoff sim signoff/kindemod.toml startup --corner tt, waveforms from signoff sim doc/plots/dsplots.toml startup_wave --corner tt"
	tclsh doc/plot_corners.tcl build/dsplots/demod build/model/params "$(MODEL_CORNERS)" doc/corners.png \
		"$$(cat build/dsplots/RUN), make datasheet-plots: signoff sim signoff/kindemod.toml demod --corner CORNER at $(MODEL_CORNERS); gains from the model bench runs of make model-params"

# the datasheet's tables of the gain's coefficients, the lag of each stage and
# the trim's angles (about 4 minutes on 8 cores)
FIGURE_RUNS := gain:tt gain:tt_cold gain:tt_hot gain:tt_low gain:tt_high \
	lag:tt lag:ss_cold lag:ss_hot lag:ff_hot phtrim:tt phtrim:ss_cold phtrim:ss_hot phtrim:ff_hot

datasheet-figures: layout extracted model
	rm -rf build/figures
	mkdir -p build/figures
	for run in $(FIGURE_RUNS); do echo $$run | tr : ' '; done | \
		xargs -P $(JOBS) -n 2 sh -c 'signoff sim doc/plots/dsplots.toml $$0 --corner $$1 --out build/figures/$$0/$$1 \
			> build/figures/$$0-$$1.log 2>&1 || { tail -3 build/figures/$$0-$$1.log; exit 1; }'
	tclsh doc/figures.tcl build/figures doc/records \
		"commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d)"

tools-plot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

# the Verilog-A model, compiled by OpenVAF
model: build/model/kindemod.osdi

build/model/kindemod.osdi: model/kindemod.va
	@mkdir -p build/model
	openvaf model/kindemod.va -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# the model's parameters at every locked corner, from the model bench
MODEL_CORNERS := tt ss_cold ss_hot ff_hot

model-params: layout extracted model
	rm -rf build/model/params
	for corner in $(MODEL_CORNERS); do echo $$corner; done | \
		xargs -P 4 -I CORNER sh -c 'signoff sim $(CONFIG) model --corner CORNER --out build/model/params/CORNER > build/model/params-CORNER.log 2>&1 || { cat build/model/params-CORNER.log; exit 1; }'
	for corner in $(MODEL_CORNERS); do \
		cp build/model/params/$$corner/spec/model/$$corner/kindemod_model.spice build/model/$$corner.spice || exit 1; \
	done

# Long records on the behavioural model, outside CI: linearity, noise and ripple
# of the model with the cards of make model-params, into doc/records/ and three
# plots. A failed run is written into its record, which then fails the target.
# The noise transient runs at NOISE_CORNERS alone: about 30 min of CPU a corner.
NOISE_CORNERS ?= tt
NOISE_SAMPLES ?= 32768

records: records-linearity records-noise records-spectrum

records-linearity: tools-plot model
	rm -rf build/records/linearity
	mkdir -p build/records/linearity
	-for corner in $(MODEL_CORNERS); do for range in hi lo x; do echo $$corner $$range; done; done | \
		xargs -P $(JOBS) -n 2 sh -c 'tclsh records/linearity.tcl run $$0 $$1 > build/records/linearity/$$0_$$1.log 2>&1 \
			|| { tail -3 build/records/linearity/$$0_$$1.log; exit 1; }'
	tclsh records/linearity.tcl report $(MODEL_CORNERS)

records-noise: tools-plot layout extracted model
	rm -rf build/records/noise
	mkdir -p build/records/noise
	-for corner in $(MODEL_CORNERS); do echo $$corner; done | \
		xargs -P 4 -I CORNER sh -c 'signoff sim $(CONFIG) noise --corner CORNER --out build/records/noise/CORNER \
			> build/records/noise/CORNER.log 2>&1 && tclsh records/noise.tcl parts CORNER >> build/records/noise/CORNER.log 2>&1 \
			|| { tail -3 build/records/noise/CORNER.log; exit 1; }'
	-for corner in $(NOISE_CORNERS); do tclsh records/noise.tcl run $$corner $(NOISE_SAMPLES); done
	tclsh records/noise.tcl report "$(MODEL_CORNERS)" "$(NOISE_CORNERS)"

records-spectrum: tools-plot model
	rm -rf build/records/spectrum
	tclsh records/spectrum.tcl $(MODEL_CORNERS)

# Own wide-metal spacing check on the drawn blocks, by Magic's DRC, side by side
rules: $(foreach block,$(DRAWN),build/$(block)/$(block).gds)
	@for block in $(DRAWN); do \
		( tclsh rules/check.tcl build/$$block/$$block.gds $$block > build/$$block/widemetal.log 2>&1; \
			echo $$? > build/$$block/widemetal.rc ) & \
	done; \
	wait; \
	failed=0; \
	for block in $(DRAWN); do \
		cat build/$$block/widemetal.log; \
		[ "$$(cat build/$$block/widemetal.rc)" = 0 ] || failed=1; \
	done; \
	exit $$failed

# block layouts from their Magic scripts; a failed run leaves no GDS behind
layout: $(foreach block,$(DRAWN),build/$(block)/$(block).gds)

define magic_layout
@mkdir -p $(dir $@)
@rm -f $@
magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(dir $@)magic.log 2>&1 \
	|| { tail -20 $(dir $@)magic.log; exit 1; }
@test -s $@
endef

build/core/core.gds: layout/core.tcl layout/draw.tcl
	$(magic_layout)

build/bias/bias.gds: layout/bias.tcl layout/draw.tcl
	$(magic_layout)

build/lpfamp/lpfamp.gds: layout/lpfamp.tcl layout/draw.tcl
	$(magic_layout)

build/lpfnet/lpfnet.gds: layout/lpfnet.tcl layout/draw.tcl
	$(magic_layout)

# The core's two extractions, each with the quad wells' capacitance to the substrate
# added: with wire resistance for the core's own configuration, and capacitance only
# with the parallel fingers merged for the channel. signoff writes both to
# build/extracted/core.spice, so the rc one waits for the merged one.
extracted: build/extracted/core_rc.spice build/extracted/core_merged.spice build/extracted/lpfamp_merged.spice

build/extracted/core_merged.spice: build/core/core.gds layout/merge_fingers.tcl layout/well_caps.tcl \
		signoff/kindemod.toml netlist/core.spice netlist/atten.spice netlist/lshift.spice netlist/gilbert.spice
	signoff extract -D netlist= signoff/kindemod.toml core
	tclsh layout/merge_fingers.tcl build/extracted/core.spice build/extracted/core_fingers.spice
	tclsh layout/well_caps.tcl build/extracted/core_fingers.spice build/core/core_wells.txt $@

build/extracted/core_rc.spice: build/core/core.gds layout/well_caps.tcl signoff/core.toml \
		netlist/core.spice netlist/atten.spice netlist/lshift.spice netlist/gilbert.spice \
		| build/extracted/core_merged.spice
	signoff extract -D netlist= signoff/core.toml core
	tclsh layout/well_caps.tcl build/extracted/core.spice build/core/core_wells.txt $@

# the filter amplifier's extraction with its parallel fingers merged, for the channel
build/extracted/lpfamp_merged.spice: build/lpfamp/lpfamp.gds layout/merge_fingers.tcl signoff/lpf.toml netlist/lpfamp.spice
	signoff extract signoff/lpf.toml lpfamp
	tclsh layout/merge_fingers.tcl build/extracted/lpfamp.spice $@

# Magic plots in colour only with a display, so it runs under a virtual X server
# here. The core is plotted at 900 pixels and the other blocks at 600, each from
# its GDS. Magic exits 0 after a script error, so a plot is judged by its PNM.
layout-plot: $(foreach block,$(DRAWN),build/$(block)/$(block).gds)
	@command -v pnmtopng >/dev/null || { apt-get update -qq && apt-get install -y -qq netpbm; }
	@command -v xvfb-run >/dev/null || { apt-get update -qq && apt-get install -y -qq xvfb xauth; }
	for block in $(DRAWN); do \
		rm -f build/$$block/$$block.pnm; \
		LAYOUT_BLOCK=$$block LAYOUT_WIDTH=$$(case $$block in core) echo 900;; *) echo 600;; esac) \
			xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) doc/plot_layout.tcl </dev/null >build/$$block/plot.log 2>&1; \
		test -s build/$$block/$$block.pnm || { tail -20 build/$$block/plot.log; exit 1; }; \
		pnmtopng build/$$block/$$block.pnm >doc/$${block}_layout.png || exit 1; \
	done
