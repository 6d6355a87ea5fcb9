PYTHON ?= python3
PACKAGES := build/python
export PYTHONPATH := $(CURDIR)/$(PACKAGES)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: run test signoff packages clean

run: packages
	signoff sim signoff/orrmill.toml function --corner tt --out build/run

test: packages
	$(PYTHON) -m pytest -q tests

signoff: packages
	signoff run signoff/orrmill.toml

packages: $(PACKAGES)/.installed

$(PACKAGES)/.installed: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --target $(PACKAGES) -r requirements.txt
	touch $@

clean:
	rm -rf build
