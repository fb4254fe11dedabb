# sultdc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test unit signoff convert clean

all: unit

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== pending rows (signoff/pending)"; cat signoff/pending; exit $$status

test: unit signoff

convert:
	signoff sim signoff/sultdc.toml whole --corner tt_27C_1v80

clean:
	rm -rf build
