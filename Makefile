# serec: two commands on a fresh machine
#   make library   install what serec needs, draw every cell, sign each off (reports in build/signoff),
#                  place, route and sign off the block demo3ff (build/block/demo3ff),
#                  then characterize every cell: Liberty in build/lib, Verilog in build/verilog
#   make test      the test suite (what .ci/run runs)
PY         ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
JOBS       ?= $(shell nproc)

.PHONY: setup library signoff block char depth test clean
setup: build/.setup
	@# the datasheet tests read PDFs with poppler's pdftotext and pdfinfo (Debian's poppler-utils)
	@command -v pdftotext >/dev/null || { export DEBIAN_FRONTEND=noninteractive; \
	  apt-get install -y -qq poppler-utils >/dev/null 2>&1 || \
	  { apt-get update -qq && apt-get install -y -qq poppler-utils >/dev/null; }; }

build/.setup: pyproject.toml
	$(PY) -m pip install --quiet -e .
	@# the kit's own scripts run under $(PYTHON_EXE); give it gdstk too
	if [ -x "$(PYTHON_EXE)" ]; then $(PYTHON_EXE) -m pip install --quiet gdstk; fi
	$(PY) -c "import gdstk, yaml, pytest, matplotlib"
	mkdir -p build && touch $@

# the cell list comes from serec itself, once it is installed
library: setup
	$(MAKE) -j$(JOBS) signoff CELLS="$$($(PY) -m serec cells)"
	$(MAKE) block
	$(MAKE) char
	$(MAKE) datasheets

# the routed block: OpenROAD, then its sign-off steps in parallel (one tool run a core)
block: setup
	$(PY) -m serec block demo3ff --out build/block --jobs $(JOBS)

# the chains on one ramp the Liberty takes its through arcs and setups from: `serec char` reads
# the committed lib/depth.yaml; `make depth` measures them again into build/depth.yaml (every gate
# input, corner and frequency at 5, 10, 20 and 40 fF, as committed: hours on 8 cores, README), to
# compare or to commit; `python3 -m serec.depth stale` then says whether every cell's extraction
# still matches the data, and `sources` records the drawings and extraction setup it came from (to
# commit beside it as lib/depth_sources.yaml)
depth: setup
	$(PY) -m serec.depth measure --loads 5,10,20,40 --work build/depth --data build/depth.yaml --jobs $(JOBS)
	$(PY) -m serec.depth sources --data build/depth.yaml --out build/depth_sources.yaml --work build/depth/sources --jobs $(JOBS)

# cells and corners in parallel inside serec (one ngspice session each); `serec char all` without
# --out/--verilog rewrites the committed lib/ and verilog/
char: setup
	$(PY) -m serec char all --corners tt,ss --out build/lib --verilog build/verilog --work build/char --jobs $(JOBS)

# one PDF page per cell in build/datasheets: the GDS and sign-off JSON `make signoff` wrote, the
# Liberty of DATASHEET_LIB (default the committed lib/; build/lib is `make char`'s) and reports/energy.md
DATASHEET_LIB ?= lib
.PHONY: datasheets datasheet-pdfs
datasheets: setup
	$(MAKE) -j$(JOBS) datasheet-pdfs CELLS="$$($(PY) -m serec cells)"

datasheet-pdfs: $(CELLS:%=build/datasheets/%.pdf)

build/datasheets/%.pdf: build/signoff/%.ok $(wildcard $(DATASHEET_LIB)/*.lib) reports/energy.md
	$(PY) -m serec datasheet $* --out build/datasheets --lib $(DATASHEET_LIB) --signoff build/signoff/$* \
	  --gds build/cells/$*/$*.gds

signoff: $(CELLS:%=build/signoff/%.ok)

# one cell per job: cells run in parallel, each tool run on one core in its own folder
build/signoff/%.ok: build/.setup
	mkdir -p build/signoff
	$(PY) -m serec draw $* --out build/cells/$*
	$(PY) -m serec signoff $* --views build/cells/$* --out build/signoff/$* > build/signoff/$*.txt || (cat build/signoff/$*.txt; exit 1)
	tail -n 1 build/signoff/$*.txt
	touch $@

test: setup
	$(PY) -m pytest -p no:cacheprovider --durations=25 tests

clean:
	rm -rf build
