PYTHON ?= python3
PACKAGES := build/python
export PYTHONPATH := $(CURDIR)/$(PACKAGES)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: run test signoff seed layout packages clean

run: packages layout
	signoff sim signoff/orrmill.toml function --corner tt --out build/run

test: packages
	$(PYTHON) -m pytest -q tests

signoff: packages
	signoff run signoff/orrmill.toml

# small-seed start without the kick, on a patched copy of the schematic, outside CI
SEED := build/seed
CORNERS := tt ss_cold ss_hot ff_hot

seed: packages
	rm -rf $(SEED) && mkdir -p $(SEED)/tree
	cp -r cells benches measure signoff $(SEED)/tree/
	patch -s -d $(SEED)/tree -p1 < benches/seed.patch
	cd $(SEED)/tree && for corner in $(CORNERS); do \
		signoff sim signoff/orrmill.toml function --corner $$corner --samples 0 --schematic --out ../$$corner; \
	done

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/divider_core.tcl > build/layout/magic.log 2>&1
	test -s build/layout/divider_core.gds

packages: $(PACKAGES)/.installed

$(PACKAGES)/.installed: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --target $(PACKAGES) -r requirements.txt
	touch $@

clean:
	rm -rf build
