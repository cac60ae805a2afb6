# MEKAR receive slice
PYTHON ?= python3
CORNER ?= typical
CORNERS = typical slow fast
SPACING ?= 8

.PHONY: lane test check signoff codes channel plots reset-check ffe-offset noise clean

lane:
	$(PYTHON) -m mekar.lane --corner $(CORNER)

test: check signoff

check:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

codes:
	$(PYTHON) -m mekar.codes $(CORNERS) --spacing $(SPACING)

channel:
	$(PYTHON) -m mekar.channel

clean:
	rm -rf build
