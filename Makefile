PYTHON ?= python3
# a pyenv shim stands on PATH even where its version is not selected, so each candidate is asked its version
PYTHON312 ?= $(shell for python in $$(command -v python3.12) $$(pyenv root 2>/dev/null)/versions/3.12*/bin/python3.12; do \
	"$$python" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null && { echo "$$python"; break; }; done)
WORKERS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KPEX := build/kpex/bin/kpex
CELLS := pa_stage uwb_driver

export PDK_ROOT KLAYOUT_PATH

.PHONY: all install netlist gds pex signoff test clean

all: signoff

install: build/.installed $(KPEX)

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	mkdir -p build && touch $@

$(KPEX): pex/requirements.txt
	@python="$(PYTHON312)"; test -n "$$python" || { echo "make: KLayout-PEX needs Python 3.12, and none was found as python3.12 on PATH or under pyenv (set PYTHON312=...)"; exit 1; }
	$(PYTHON312) -m venv build/kpex
	build/kpex/bin/pip install --quiet --disable-pip-version-check -r pex/requirements.txt
	touch $@

# the netlist is sized into build/ and held equal to the committed one by signoff's rebuilt check
netlist: build/cells/pa_stage.spice build/cells/uwb_driver.spice

build/cells/pa_stage.spice: design/pa_stage.toml bucsize/*.py bucsize/templates/*.j2 models/spiral.spice build/.installed
	$(PYTHON) -m bucsize classe --target design/pa_stage.toml --out build/cells

build/cells/uwb_driver.spice: design/uwb_driver.toml design/pa_stage.toml bucsize/*.py bucsize/templates/*.j2 tests/cases/gmid_*.csv models/spiral.spice build/.installed
	$(PYTHON) -m bucsize size design/uwb_driver.toml --out build/cells

# layout and extraction are built from the committed schematic, so a patched schematic reaches both
gds: $(CELLS:%=build/gds/%.gds)

# a layout whose trunks, spirals or spiral coupling fail their check is removed, as the generator removes its own on a failed build
# each cell's KLayout gets its own TMPDIR, because the kit's PCell library writes a file of fixed name there
build/gds/%.gds: cells/%.spice layout/%.toml layout/*.py bucsize/spice.py bucsize/spiral.py
	mkdir -p build/gds build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) klayout -zz -r layout/generate.py -rd cell=$* -rd netlist=cells/$*.spice -rd floorplan=layout/$*.toml -rd out=$@
	$(PYTHON) layout/trunk_check.py --gds $@ --cell $* --netlist cells/$*.spice || { rm -f $@ build/gds/$*.routing.json; exit 1; }
	$(PYTHON) layout/spiral_check.py --gds $@ --cell $* --netlist cells/$*.spice || { rm -f $@ build/gds/$*.routing.json; exit 1; }
	$(PYTHON) layout/coupling_check.py --gds $@ --cell $* --netlist cells/$*.spice || { rm -f $@ build/gds/$*.routing.json; exit 1; }

pex: $(CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds cells/%.spice cells/%.probes pex/*.py bucsize/spice.py bucsize/spiral.py models/spiral.spice $(KPEX)
	$(PYTHON) pex/extract.py --gds $< --cell $* --schematic cells/$*.spice --probes cells/$*.probes --kpex $(KPEX) --out $@

signoff: install netlist gds pex
	signoff run signoff/uwb_driver.toml

# tests read the built netlist and layout instead of sizing again; one worker a core, each module on one worker
test: install netlist gds
	$(PYTHON) -m pytest -q -n $(WORKERS) --dist loadfile

clean:
	rm -rf build
