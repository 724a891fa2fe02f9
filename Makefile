# gilcap: views, sign-off and tests of every design, for KIT=sky130A or KIT=ihp-sg13g2 (both when unset)

KITS := sky130A ihp-sg13g2
KIT ?=
ifeq ($(KIT),)
SELECTED := $(KITS)
else ifneq ($(filter $(KIT),$(KITS)),)
SELECTED := $(KIT)
else
$(error unknown KIT '$(KIT)': use sky130A or ihp-sg13g2)
endif

tag = $(if $(filter sky130A,$(1)),sky130,sg13g2)

VENV ?= .venv
PYTHON := $(VENV)/bin/python
# Signoff runs the faults in a copy of the project whose .venv still points at the original tree,
# so the steps that read the package take it from this tree's src/.
RUN := PYTHONPATH=$(CURDIR)/src $(PYTHON)
export PYTHONDONTWRITEBYTECODE := 1

# dac8, check-rings, lvs-klayout and ihp-rules install nothing, so on a tree without its virtual
# environment they stop on this line first
need-venv = @test -x $(PYTHON) || { echo "make $@ needs $(PYTHON): run \`make venv\` (or \`make\`) first"; exit 2; }

.PHONY: all venv gds spice views dac8 check-rings lvs-klayout ihp-rules signoff test pytest crossings study placement clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

gds: venv
	@set -e; for kit in $(SELECTED); do \
	  $(RUN) -m gilcap.build gds $$kit build/$$($(RUN) -m gilcap.kits tag $$kit)/gds; \
	done

spice: venv
	@set -e; for kit in $(SELECTED); do \
	  $(RUN) -m gilcap.build spice $$kit build/$$($(RUN) -m gilcap.kits tag $$kit)/spice; \
	done

views: gds spice

# gilcap_dac8 alone, as the locked faults rebuild it in a copy of the project: its netlist in spice/
# and, on a kit where the block is drawn, its GDS in gds/. Like check-rings it installs nothing.
dac8:
	$(need-venv)
	@set -e; for kit in $(SELECTED); do \
	  $(RUN) -m gilcap.dac.block $$kit build/$$($(RUN) -m gilcap.kits tag $$kit); \
	done

# kits whose gilcap_dac8 has sizes, and so a configuration
DAC8_KITS := sky130A ihp-sg13g2

# Dummy ring and guard ring of the arrays already in build/. It builds nothing and installs nothing,
# because the faults build their GDS in a step of their own first.
check-rings:
	$(need-venv)
	@failed=""; for kit in $(SELECTED); do \
	  tag=$$($(RUN) -m gilcap.kits tag $$kit) || exit 2; \
	  files=$$(ls build/$$tag/gds/gilcap_cap_array*.gds build/$$tag/gds/gilcap_dac8*.gds 2>/dev/null); \
	  if [ -z "$$files" ]; then \
	    echo "check-rings: no gilcap_cap_array or gilcap_dac8 GDS in build/$$tag/gds"; \
	    failed="$$failed $$kit"; continue; \
	  fi; \
	  $(RUN) -m gilcap.checks.rings $$kit $$files || failed="$$failed $$kit"; \
	done; \
	if [ -n "$$failed" ]; then echo "check-rings failed:$$failed"; exit 1; fi

# The kit's KLayout LVS deck on every SG13G2 primitive in build/sg13g2/, and on gilcap_dac8 once
# gilcap.layout.dac.DRAWN holds sg13g2, one run folder a cell under build/lvs_klayout/. Like
# check-rings it builds nothing, so run `make views` first, and `make dac8` for the block. We run this deck
# on ihp-sg13g2 only: KIT=sky130A fails with a message instead of passing, and an unset KIT means SG13G2.
lvs-klayout:
	$(need-venv)
	@kit=$(if $(KIT),$(KIT),ihp-sg13g2); \
	tag=$$($(RUN) -m gilcap.kits tag $$kit) || exit 2; \
	$(RUN) -m gilcap.checks.klayout_lvs $$kit build/$$tag build/lvs_klayout

# LU.b and the space beside wide metal lines on every SG13G2 GDS already in build/. Like check-rings
# it builds nothing and installs nothing.
ihp-rules:
	$(need-venv)
	@tag=$$($(RUN) -m gilcap.kits tag ihp-sg13g2) || exit 2; \
	files=$$(ls build/$$tag/gds/*.gds 2>/dev/null); \
	if [ -z "$$files" ]; then echo "ihp-rules: no GDS in build/$$tag/gds"; exit 1; fi; \
	$(RUN) -m gilcap.checks.ihp_rules $$files

# Every configuration of the selected kits is run, and the target ends with the verdict of each,
# failing after the last run if any failed. Each run's output and exit status go to build/verdicts/.
VERDICTS := build/verdicts

signoff: views
	@set -e; for kit in $(filter $(DAC8_KITS),$(SELECTED)); do \
	  $(MAKE) --no-print-directory dac8 KIT=$$kit; \
	done
	@rm -rf $(VERDICTS); mkdir -p $(VERDICTS); configs=""; \
	for kit in $(SELECTED); do \
	  tag=$$($(PYTHON) -m gilcap.kits tag $$kit) || exit 2; \
	  for config in $$(ls signoff/*_$$tag.toml | grep -v '\.limits\.toml$$'); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    { signoff run $$config; echo $$? > $(VERDICTS)/$$name.status; } | tee $(VERDICTS)/$$name.log; \
	    configs="$$configs $$config"; \
	  done; \
	done; \
	$(RUN) -m gilcap.verdicts $(VERDICTS) $$configs

# the paper's own study on the behavioural model, with no kit; SAMPLES sets the Monte Carlo size
SAMPLES ?= 2000

study: venv
	$(PYTHON) studies/paper_study.py --samples $(SAMPLES)

# centroid offsets of the array's groups for both placement styles
placement: venv
	$(RUN) studies/placement.py --out doc/reports/placement.md

pytest: venv
	$(PYTHON) -m pytest -q

# signoff, then the checks that SG13G2 needs besides it, on the views that signoff has just built
test: pytest
	@status=0; $(MAKE) --no-print-directory signoff KIT= || status=$$?; \
	echo "== make lvs-klayout KIT=ihp-sg13g2"; $(MAKE) --no-print-directory lvs-klayout KIT=ihp-sg13g2 || status=$$?; \
	echo "== make ihp-rules"; $(MAKE) --no-print-directory ihp-rules || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

crossings: views
	@set -e; for kit in $(SELECTED); do \
	  $(PYTHON) studies/crossings.py $$kit; \
	done

clean:
	rm -rf build
