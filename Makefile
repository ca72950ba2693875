PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff system pending clean layout layout-picture core-parasitics plots tables

all: rtl-build layout

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

system: all
	signoff sim signoff/bosc.toml system --corner tt

clean:
	rm -rf build

include $(wildcard sizing/*.mk)
include layout/layout.mk
-include flow/flow.mk

# datasheet plots from the run folders of the last `signoff run signoff/bosc.toml`
RUNS ?= build/signoff/bosc/spec
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(RUNS)

# results tables of the README and the datasheet from the run folders of one `signoff run` of both configurations
TABLE_RUNS ?= build/signoff
TABLE_LABEL ?= `signoff run`
tables:
	$(PYTHON) doc/tables.py --runs $(TABLE_RUNS) --label '$(TABLE_LABEL)'
