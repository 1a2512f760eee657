CONFIG := signoff/umbgate.toml
CORNER ?= tt
BENCHES := sparam noise tlp ramp leakage replica power function twotone

.PHONY: typical check test signoff tables pending $(addprefix bench-,$(BENCHES))

# whole input at the typical corner, one bench after another, then one table
typical:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@echo
	@head -n 2 build/signoff/umbgate.sim.sparam/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/umbgate.sim.$$bench/spec/table.md; done

# the test command: unit tests, then the whole sign-off, each timed
check:
	@start=$$(date +%s); $(MAKE) --no-print-directory test; \
		echo "tests took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
		echo "signoff took $$(( $$(date +%s) - start )) s"; exit $$status

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

tables:
	python3 -m umbgate.gmid

pending:
	@cat signoff/pending

$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)
