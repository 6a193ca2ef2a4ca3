# Track-and-hold on IHP SG13G2: tests, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.python-deps

.PHONY: all check test signoff capture optable crossings clean

all: check

$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config || exit 1; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
		$(PYTHON) -m measure.cputime build/signoff/$$(basename $$config .toml) || exit 1; \
	done

check: test signoff

# whole circuit at the typical corner, both input frequencies
capture: $(STAMP)
	$(SIGNOFF) sim signoff/tha.toml capture --corner tt

# operating points at every corner and hot at low supply, recorded under runs/
OPTABLE_RUNS := build/signoff/optable.sim.optable/spec/optable
optable: $(STAMP)
	rm -rf build/optable && mkdir -p build/optable
	@for corner in tt ss ff; do \
		$(SIGNOFF) sim benches/optable.toml optable --corner $$corner || exit 1; \
		cp -r $(OPTABLE_RUNS)/$$corner build/optable/ || exit 1; \
	done
	$(SIGNOFF) sim benches/optable.toml optable --corner ff --at vdd=3.135
	cp -r $(OPTABLE_RUNS)/ff_vdd_3.135 build/optable/
	$(PYTHON) -m measure.optable build/optable/tt build/optable/ss build/optable/ff build/optable/ff_vdd_3.135 > runs/optable.txt
	cat runs/optable.txt

# each block's short benches at the crossings of the specification's ranges, recorded
# under runs/ (outside CI); a missed row still writes the record, a missing figure fails
CROSSINGS_BENCHES := track_ac hold_feedthrough powerdown stress wake capture
CROSSINGS_RUN := $(SIGNOFF) sim benches/crossings.toml $(CROSSINGS_BENCHES) -j 2 --out build/crossings
crossings: $(STAMP)
	-$(CROSSINGS_RUN)
	$(PYTHON) -m measure.crossings benches/crossings.toml build/crossings/spec $(CROSSINGS_RUN) > runs/crossings.txt
	cat runs/crossings.txt

clean:
	rm -rf build
