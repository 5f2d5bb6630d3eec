# ------------------------------------------------------------------------------
# Makefile: build, test and sign off every variant
# ------------------------------------------------------------------------------
# A variant is a specification file, specs/VARIANT.toml; specs/hand/ holds the
# hand sizes of the hand and review decks and is no variant. VARIANTS is the
# one list that make builds and that make signoff signs off; name others on the
# command line, such as make check VARIANTS=cs0p5.
VARIANTS ?= $(sort $(basename $(notdir $(wildcard specs/*.toml))))
PYTHON3  ?= python3.11
VENV     := .venv
PY       := $(VENV)/bin/python
JOBS     ?= 2
CORNERS  := tt ss ff sf fs ss_cold
TABLES   := $(foreach c,$(CORNERS),build/tables/$(c).npz)

export PDK             := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PATH            := $(CURDIR)/$(VENV)/bin:$(PATH)

SIZES    := $(foreach v,$(VARIANTS),build/$(v)/sizes.json)

.PHONY: all sizes check test hand review rate prediction switchcheck writecheck figures signoff pending clean study rejected

BLOCKS   := sca_cell write_amp ret_buf
BENCHES  := write loop vret powerup
NETLISTS := $(foreach v,$(VARIANTS),$(foreach b,$(BLOCKS),build/$(v)/$(b).spice) \
                $(foreach b,$(BENCHES),build/$(v)/benches/$(b).sp))

all: $(TABLES) $(SIZES) $(NETLISTS) $(foreach v,$(VARIANTS),build/$(v)/gds/sca_cell.gds)

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	$(PY) -m pip install --quiet pytest
	touch $@

SOURCES := $(wildcard llascasizer/*.py llascasizer/layout/*.py llascasizer/templates/*.j2)

# sizes of each variant from its specification and the gm/ID tables
sizes: $(SIZES)

build/%/sizes.json: specs/%.toml signoff/sca_channel.limits.toml $(TABLES) $(SOURCES) $(VENV)/.installed
	$(PY) -m llascasizer size specs/$*.toml --jobs $(JOBS)

# netlists from build/VARIANT/sizes.json, and every bench at the levels and
# bus wiring of specs/VARIANT.toml; the hand sizes in specs/hand/ serve only
# the hand and review decks
build/%/sca_cell.spice build/%/write_amp.spice build/%/ret_buf.spice $(foreach b,$(BENCHES),build/%/benches/$(b).sp) &: build/%/sizes.json specs/%.toml $(foreach b,$(BENCHES),benches/$(b)/$(b).sp) $(SOURCES) $(VENV)/.installed
	$(PY) -m llascasizer netlist --variant $*

build/%/gds/sca_cell.gds: build/%/sizes.json $(SOURCES) $(VENV)/.installed
	$(PY) -m llascasizer layout --variant $*

# gm/ID tables, one ngspice run a corner
$(TABLES) &: llascasizer/tables.py llascasizer/decks.py llascasizer/kit.py $(VENV)/.installed
	$(PY) -m llascasizer tables --jobs $(JOBS)

test: all
	$(PY) -m pytest -q

# lookups against fresh operating points, also run by pytest
prediction: $(TABLES)
	$(PY) -m llascasizer prediction

# switch model against a simulation of the cell at ss, also run by pytest
switchcheck: all
	$(PY) -m llascasizer switchcheck $(addprefix --variant ,$(VARIANTS))

# The rejected design of the settling comparison is the search's best of
# candidate A alone, from the variant's own specification file. Its sizes are
# committed in tests/cases/designs/rejected/ and `make rejected` writes them
# again, so CI renders them without a search. cs0p5 is the one case: for cs1p0
# none of the twelve best designs of candidate A had an operating point with
# the tables' lookups from a cold start (make rejected of 2026-12-21).
CASES         := tests/cases/designs/rejected
CASE_VARIANTS := $(patsubst $(CASES)/%/sizes.json,%,$(wildcard $(CASES)/*/sizes.json))
CASE_NETLISTS := $(foreach v,$(CASE_VARIANTS),$(foreach b,$(BLOCKS),build/designs/rejected/$(v)/$(b).spice))

build/designs/rejected/%/sca_cell.spice build/designs/rejected/%/write_amp.spice build/designs/rejected/%/ret_buf.spice &: $(CASES)/%/sizes.json $(SOURCES) $(VENV)/.installed
	mkdir -p build/designs/rejected/$*
	cp $(CASES)/$*/sizes.json build/designs/rejected/$*/sizes.json
	$(PY) -m llascasizer netlist --variant $* --build build/designs/rejected

rejected: $(TABLES) $(VENV)/.installed
	for v in $(CASE_VARIANTS); do \
	  $(PY) -m llascasizer size specs/$$v.toml --build build/designs/rejected --candidates A --model-only \
	    --pending $(CASES)/pending && \
	  mkdir -p $(CASES)/$$v && cp build/designs/rejected/$$v/sizes.json $(CASES)/$$v/sizes.json || exit 1; \
	done

# the write amplifier's search with the input range from 0.10 V, beside the
# 0.05 V of the specification files (doc/write_path.rst section 3)
STUDY := $(foreach v,$(VARIANTS),build/study/vin0.10/$(v)/sizes.json)
study: $(STUDY)
build/study/vin0.10/%/sizes.json: specs/%.toml signoff/sca_channel.limits.toml $(TABLES) $(SOURCES) $(VENV)/.installed
	$(PY) -m llascasizer size $< --build build/study/vin0.10 --vin-low 0.10

# write-path predictions at ss, and the settling model against the write
# bench with a 60 ns track on every design at tt, ss and ff
writecheck: all $(CASE_NETLISTS)
	$(PY) -m llascasizer writecheck --jobs $(JOBS) $(addprefix --variant ,$(VARIANTS)) \
	  $(addprefix --rejected ,$(CASE_VARIANTS))

# figure of doc/gmid_tables.rst, committed
figures: $(TABLES)
	$(PY) -m llascasizer plot --corner tt doc/figures/gmid_tt.png

# decks behind doc/hand_calculation.rst
hand: all
	bash benches/hand/run

# decks behind doc/design_review.rst
review: all
	bash benches/review/run

# cost of a transient of 16 extracted cells, doc/simulation_rate.rst
rate: all
	PYTHON=$(PY) bash benches/rate/run $(VARIANTS)

# one signoff run a variant of VARIANTS, each a recipe line of its own
define signoff_run
	signoff run signoff/sca_channel.toml -D variant=$(1) -j $(JOBS)

endef
signoff: all
	$(foreach v,$(VARIANTS),$(call signoff_run,$(v)))

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

check: all
	$(MAKE) test
	$(MAKE) writecheck
	$(MAKE) hand
	$(MAKE) review
	$(MAKE) rate
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build spec
