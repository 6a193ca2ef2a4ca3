# Track-and-hold on IHP SG13G2: tests, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP := build/.python-deps

.PHONY: all check test signoff layout picture capture optable crossings clean

all: check

$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) layout
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config || exit 1; \
		echo "== $$config took $$(( $$(date +%s) - start )) s"; \
		$(PYTHON) -m measure.cputime build/signoff/$$(basename $$config .toml) || exit 1; \
	done

check: test signoff

# drawn core: kit PCells one at a time, then Magic places and wires them
PYTHON_EXE ?= python3
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
DEVICE_GDS := $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,npn13G2_x4 npn13G2_x3 cmim_18p2))

layout: $(LAYOUT_DIR)/tha_core.gds

$(DEVICE_GDS): $(LAYOUT_DIR)/%.gds: layout/devices.py
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON_EXE) layout/devices.py $* $@

# Magic never stops on a script error, so the old GDS goes first and its absence fails the build
$(LAYOUT_DIR)/tha_core.gds: layout/tha_core.tcl $(DEVICE_GDS)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tha_core.tcl < /dev/null > $(LAYOUT_DIR)/tha_core.log 2>&1
	@grep "magic drc" $(LAYOUT_DIR)/tha_core.log
	@test -s $@ || { tail -20 $(LAYOUT_DIR)/tha_core.log; echo "no $@"; exit 1; }

# picture of the drawn core for the documents, committed with its script
picture: layout
	klayout -zz -r doc/layout_picture.py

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
crossings: $(STAMP) layout
	-$(CROSSINGS_RUN)
	$(PYTHON) -m measure.crossings benches/crossings.toml build/crossings/spec $(CROSSINGS_RUN) > runs/crossings.txt
	cat runs/crossings.txt

clean:
	rm -rf build
