PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/converter.toml
CORNER ?= tt

.PHONY: setup transfer test known-answer signoff pending blocks crossings clean

# system and python packages; the kit, ngspice and signoff come with the machine
setup:
	@if [ "$$(id -u)" = 0 ] && command -v apt-get >/dev/null; then \
		apt-get update -qq && apt-get install -y -qq make patch >/dev/null; fi
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@for tool in ngspice $(SIGNOFF); do \
		command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "the sky130A kit is not under PDK_ROOT"; exit 1; }

transfer: setup
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(CORNER)

test: setup known-answer signoff

known-answer:
	$(PYTHON) -m pytest -q tests

# the verdict is the last line; pending rows are printed whatever it is
signoff:
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

BLOCK_BENCHES = $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/blocks_*.toml)

blocks: setup
	@for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# slow and cold, then fast and hot at low supply, outside CI
crossings: setup
	@for bench in $(BLOCK_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold || exit 1; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --at temp=125 --at vdd=1.62 || exit 1; done

clean:
	rm -rf build
