CONFIG := signoff/umbgate.toml
CORE_CONFIG := signoff/umbgate_core.toml
CORNER ?= tt
OUT ?=
JOBS ?=
BENCHES := sparam noise tlp tlp_powered ramp powerup leakage replica power function twotone model testmode
ALL_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
CROSSING_CORNERS := ss_cold_low_rc,ff_hot_high_rc,ff_hot_low_vdd
CROSSING_BENCHES := tlp ramp leakage replica sparam noise power
REPLICA_CORNERS := ss_cold ff_cold tt
EVENT_BENCHES := powerup_strong brownout tlp_powered_long ramp_shapes

.PHONY: typical check deps test signoff decoder-netlist tables pending crossings replica-300 long-pulse supply-events rc-check layout layout-png model-sweep test-limits datasheet-plots $(addprefix bench-,$(BENCHES))

# whole input at the typical corner, one bench after another, then one table
typical: layout decoder-netlist
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@echo
	@head -n 2 build/signoff/umbgate.sim.sparam/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/umbgate.sim.$$bench/spec/table.md; done

# the test command: unit tests, then the whole sign-off, each timed
check: deps
	@start=$$(date +%s); $(MAKE) --no-print-directory test; \
		echo "tests took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
		echo "signoff took $$(( $$(date +%s) - start )) s"; exit $$status

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	python3 -m pytest -q tests

# both configurations whole, on a core layout built from its script
signoff: layout decoder-netlist
	@status=0; \
		signoff run $(CORE_CONFIG) || status=1; \
		signoff run $(CONFIG) || status=1; \
		exit $$status

tables:
	python3 -m umbgate.gmid

pending:
	@cat signoff/pending

# the drawn pad core, and a picture of it
layout: deps
	python3 layout/umbgate_core.py

# the decoder as kit cells, then as SPICE with its pins mapped by name, for the
# test-mode level; abc needs a short TMPDIR
decoder-netlist:
	@mkdir -p build/decoder
	TMPDIR=/tmp yosys -q -l build/decoder/synth.log -c flow/synth_cells.tcl
	python3 -m umbgate.cells_to_spice build/decoder/test_decoder.v build/decoder/test_decoder.sp

layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py

# each block's shortest bench at the crossing corners, replica without mismatch
crossings: deps
	@mkdir -p build
	@status=0; signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 2 --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
		cat build/crossings.log; exit $$status

# the replica row with 300 mismatch samples, one folder a corner
replica-300:
	@status=0; for corner in $(REPLICA_CORNERS); do \
		signoff sim $(CONFIG) replica --corner $$corner --samples 300 -j 6 \
			--out build/replica_300_$$corner || status=$$?; \
	done; exit $$status

# the clamp's on-time under a 1 us pulse at every corner
long-pulse:
	signoff sim runs/long_pulse.toml tlp_long --corner $(ALL_CORNERS) -j 5 --out build/long_pulse

# supply events that fire the detector, at every corner, and the power-up with its step
# halved at tt; the figures go into doc/esd_sizing.md
supply-events: layout
	@status=0; \
		signoff sim runs/supply_events.toml $(EVENT_BENCHES) --corner $(ALL_CORNERS) -j 5 \
			--out build/supply_events || status=$$?; \
		signoff sim runs/supply_events.toml powerup powerup_half_step --corner tt -j 2 \
			--out build/supply_events_step || status=$$?; \
		exit $$status

# the short benches on the core extracted with wiring resistance, one folder a group
rc-check: layout
	@status=0; \
		signoff sim runs/rc_check.toml replica noise sparam --corner tt,ss_hot --samples 0 -j 3 \
			--out build/rc_check/rf || status=$$?; \
		signoff sim runs/rc_check.toml tlp --corner tt,ss_hot,ss_cold -j 3 --out build/rc_check/tlp || status=$$?; \
		exit $$status

# the model against LNA current and pad capacitance at every corner, and its figures in doc/
model-sweep: layout
	signoff sim runs/model_sweep.toml model_sweep --corner $(ALL_CORNERS) -j 3 --out build/model_sweep
	python3 -m umbgate.model_plot build/model_sweep

# production test limits: needs model-sweep and replica-300 first
test-limits: layout decoder-netlist
	signoff sim runs/test_limits.toml power leakage testmode continuity --corner $(ALL_CORNERS) -j 5 --out build/test_limits
	python3 -m umbgate.test_limits --sweep build/model_sweep --runs build/test_limits \
		--replica build/replica_300 --output doc/test_limits.md

# datasheet curves from the transistor benches; the pad capacitance row misses, so the
# sim's status is printed and the plot script fails on any missing run file
datasheet-plots: layout
	@status=0; signoff sim $(CONFIG) sparam noise tlp --corner $(ALL_CORNERS) -j 3 --out build/datasheet || status=$$?; \
		echo "signoff sim exit status $$status"
	python3 -m umbgate.datasheet_plots build/datasheet doc

$(addprefix bench-,$(BENCHES)): bench-%: layout decoder-netlist
	signoff sim $(CONFIG) $* --corner $(CORNER)$(if $(JOBS), -j $(JOBS))$(if $(OUT), --out $(OUT))
