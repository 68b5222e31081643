SHELL := /bin/bash
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
RS ?= 2500
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_1v62_m40 ff_1v98_125
BLOCK_BENCHES := bias zcd quant phases gain leak startup recover

SIM_ARGS := --rs $(RS) --corner $(CORNER)
ifdef VDD
SIM_ARGS += --vdd $(VDD)
endif
ifdef TEMP
SIM_ARGS += --temp $(TEMP)
endif

.PHONY: sim test pytest blocks signoff budget model gds layout extract-sim decim datasheet crossings linearity clean

sim:
	$(PYTHON) scripts/sim.py $(SIM_ARGS)

# The block benches gate nothing that signoff holds, so they run beside it at a lower priority.
test: pytest
	@$(MAKE) --no-print-directory -j2 blocks signoff

pytest:
	$(PYTHON) -m pytest -q tests

blocks: gds
	@mkdir -p build
	@status=0; pids=""; for corner in $(CORNERS); do \
		nice -n 10 signoff sim signoff/obelus.toml $(BLOCK_BENCHES) --corner $$corner --out build/blocks-$$corner \
			> build/blocks-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do grep -v '^Not a sign-off' build/blocks-$$corner.log; done; exit $$status

signoff: layout
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

model:
	signoff sim signoff/obelus.toml model --corner $(CORNER) --samples 0 --out build/model-$(CORNER)

budget:
	$(PYTHON) scripts/budget_table.py --corner $(CORNER)

gds:
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) scripts/layout.py --out build/gds/obelus_int1.gds --png doc/layout_int1.png
	$(LAYOUT_PYTHON) scripts/layout.py --cell obelus_zcd --out build/gds/obelus_zcd.gds --png doc/layout_zcd.png

layout: gds
	signoff extract signoff/obelus_int1.toml
	signoff extract signoff/obelus_zcd.toml

decim datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

extract-sim: layout
	signoff sim signoff/obelus.toml tran --corner $(CORNER) --samples 0 --out build/extract-sim-$(CORNER)

linearity:
	@mkdir -p build
	signoff sim signoff/obelus.toml linearity --corner tt --samples 0 --out build/linearity | tee build/linearity.log
	signoff sim signoff/obelus.toml model --corner tt --samples 0 --out build/linearity-model | tee build/linearity-model.log
	$(PYTHON) scripts/linearity_table.py build/linearity.log build/linearity-model.log > doc/linearity.md

crossings:
	$(PYTHON) scripts/crossings.py --out build/crossings

clean:
	rm -rf build
