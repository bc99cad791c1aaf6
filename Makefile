# secleap: simulation, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps test check tables plots clean

all: deps
	signoff sim signoff/secleap.toml function --corner tt
	signoff sim signoff/secleap.toml trim --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q

check: test
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

tables:
	$(PYTHON) tables/sweep.py

# datasheet curves from a fresh trim run at tt
plots: deps
	signoff sim signoff/secleap.toml trim --corner tt --out build/plots
	$(PYTHON) -m doc.plots build/plots/spec/trim/tt doc/response.png

clean:
	rm -rf build
