PYTHON ?= python3
PACKAGES := build/python
export PYTHONPATH := $(CURDIR)/$(PACKAGES)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: run test signoff seed band late layout packages clean model model-sweep flow sequencer cosim-sweep mute-sweep

run: packages layout
	signoff sim signoff/orrmill.toml function --corner tt --out build/run

test: packages
	$(PYTHON) -m pytest -q tests

signoff: packages
	signoff run signoff/orrmill.toml

# band map, small-seed start without the kick and late input, on the drawn core, outside CI
CORNERS := tt ss_cold ss_hot ff_hot
AMPLITUDES := 150 400 1200
JOBS := 8
SWEEP = --corners $(CORNERS) --amplitudes $(AMPLITUDES) --jobs $(JOBS)

# each run works on its own copy of the tree, drawn again there, so that edits made during a
# long sweep cannot reach it; the copy's commit and changed files are kept beside it
band seed late: packages
	rm -rf build/$@ && mkdir -p build/$@/tree
	cp -r Makefile cells benches layout measure signoff build/$@/tree/
	{ git rev-parse --short HEAD && git status --short -- cells layout benches; } > build/$@/source
	$(if $(filter band,$@),,patch -s -d build/$@/tree -p1 < benches/$@.patch)
	$(MAKE) -C build/$@/tree layout
	$(PYTHON) -m measure.band_map $(if $(filter band,$@),band --png build/$@/band_map.png,start --name $@) \
		--tree build/$@/tree --out build/$@ $(SWEEP)

layout:
	mkdir -p build/layout
	rm -f build/layout/divider_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/divider_core.tcl > build/layout/magic.log 2>&1
	test -s build/layout/divider_core.gds

packages: $(PACKAGES)/.installed

$(PACKAGES)/.installed: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --target $(PACKAGES) -r requirements.txt
	touch $@

clean:
	rm -rf build

model:
	@command -v openvaf > /dev/null || { echo "openvaf is not installed" >&2; exit 1; }
	mkdir -p build/model
	rm -f build/model/orrmill.osdi.new
	openvaf --target_cpu generic model/orrmill.va -o build/model/orrmill.osdi.new
	mv build/model/orrmill.osdi.new build/model/orrmill.osdi
	test -s build/model/orrmill.osdi

model-sweep: packages model
	$(PYTHON) -m model.sweep $(if $(WORKERS),--workers $(WORKERS))

# wake sequencer: logic bench and reset test in Icarus, stock OpenROAD flow
sequencer:
	$(PYTHON) tb/run.py

flow:
	$(PYTHON) flow/run

# first output cycle after the release and after READY at ss_cold, with the reference delayed
# over one output period (833 ps) from 1 ns after enable, outside CI
CLOCK_DELAYS := 1e-9,1.1042e-9,1.2083e-9,1.3125e-9,1.4167e-9,1.5208e-9,1.625e-9,1.7292e-9

# signoff exits 1 when a run misses a row, which the table then shows; a run that left no
# figures fails the table
cosim-sweep: packages layout
	signoff sim signoff/orrmill.toml wake_cosim --corner ss_cold --at clock_delay=$(CLOCK_DELAYS) \
		-j 2 --out build/$@ > build/$@.log 2>&1; test $$? -le 1
	$(PYTHON) -m measure.wake_cosim --sweep build/$@/spec/wake_cosim > build/$@.md; \
		status=$$?; cat build/$@.md; exit $$status

# first output cycle after the mute release at eight release times over one output period
# (833 ps), at the two slow corners, outside CI; a run without a figure fails the target
RELEASES := 50.000n,50.104n,50.208n,50.313n,50.417n,50.521n,50.625n,50.729n

mute-sweep: packages layout
	signoff sim signoff/orrmill.toml mute --corner ss_cold,ss_hot --at release=$(RELEASES) \
		-j 8 --out build/$@ > build/$@.log 2>&1; test $$? -le 1
	grep "^mute " build/$@.log
	! grep "^mute " build/$@.log | grep -v "first_cycle_ratio="
