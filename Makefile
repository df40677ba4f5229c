# DOLMA build, benches and tests
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Python packages the benches, the layout script, the model and the tests import
PYPACKAGES := numpy scipy gdstk klayout matplotlib pytest
PYDEPS := build/pydeps.stamp

.PHONY: all deps gmid rtl layout sim flow test pytest signoff pending calibration-seeds crossings plots model-sweeps clean logic antenna op-report

all: rtl

# installs the Python packages once on a fresh machine; the import check asks no registry when they are there
deps: $(PYDEPS)

$(PYDEPS):
	@$(PYTHON) -c "import numpy, scipy, gdstk, klayout.db, matplotlib, pytest" 2>/dev/null || \
	  PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet --no-cache-dir $(PYPACKAGES)
	@mkdir -p build && touch $@

# gm/ID tables of the sg13_hv devices (generated into build/gmid)
gmid: deps
	$(PYTHON) scripts/gmid.py --out build/gmid

# control logic for ngspice d_cosim (Verilator through vlnggen)
rtl: build/dolma_ctrl_cosim.so

# vlnggen names its library after the first *.v argument and writes '.so' for .sv sources, and it
# exits 0 when Verilator fails, so we hand it a .v link and copy the library out (missing: make fails).
build/dolma_ctrl_cosim.so: rtl/dolma_ctrl.sv rtl/dolma_ctrl_cosim.sv
	verilator --lint-only -Wall --top-module dolma_ctrl_cosim rtl/dolma_ctrl_cosim.sv rtl/dolma_ctrl.sv
	rm -rf build/vlnggen $@
	mkdir -p build/vlnggen
	ln -s ../../rtl/dolma_ctrl_cosim.sv build/vlnggen/dolma_ctrl_cosim.v
	cd build/vlnggen && ngspice vlnggen dolma_ctrl_cosim.v ../../rtl/dolma_ctrl.sv
	cp build/vlnggen/dolma_ctrl_cosim.so $@

# dolma_ea drawn from its schematic by scripts/layout_ea.py (the GDS stays in build/)
layout: build/gds/dolma_ea.gds

build/gds/dolma_ea.gds: scripts/layout_ea.py spice/dolma_ea.spice $(PYDEPS)
	$(PYTHON) scripts/layout_ea.py --gds $@ --png doc/plots/dolma_ea_layout.png

# start-up bench at the typical corner: ramp, calibrate, regulate; builds the logic and the amplifier's
# layout that the bench simulates
sim: rtl layout
	signoff sim signoff/dolma.toml startup --corner tt

# dolma_ctrl through the kit's stock OpenROAD flow to a routed block (build/flow), timed at the slow
# and fast corners; prints slack, route violations and run time
flow:
	bash flow/run.sh

# the full transient calibration (start-up bench) on 16 mismatch seeds at each corner; too long for CI,
# its last results are recorded in doc/calibration_seeds.md
calibration-seeds: rtl layout
	mkdir -p build/seeds
	@set -e; for c in tt slow_cold fast_hot; do \
	  signoff sim signoff/dolma.toml startup --corner $$c --samples 16 | tee build/seeds/$$c.txt; done

# each block's shortest bench and the whole start-up at the crossings; too long for CI, recorded in
# doc/crossings.md
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

# doc/plots/*.png from typical-corner runs (needs matplotlib). The load-step bench exits 1 on its
# rows still pending at tt; plots.py reads the wave it writes and fails if that is missing.
plots: rtl layout
	signoff sim signoff/dolma.toml loop --corner tt
	signoff sim signoff/dolma.toml noise --corner tt --at iload=1e-4,1e-2,2e-2
	signoff sim signoff/dolma.toml psrr --corner tt --at iload=1e-4,1e-3,2e-2
	-signoff sim signoff/dolma.toml load_step --corner tt
	signoff sim signoff/dolma.toml startup --corner tt
	signoff sim signoff/dolma.toml recal --corner tt
	$(PYTHON) scripts/plots.py

# the kit's KLayout antenna deck on every drawn cell in build/gds, which signoff does not check: a
# violation count per cell; fails on a violation, or if the deck cannot run or finds nothing on a
# gate it is given with a planted antenna
antenna: layout
	$(PYTHON) scripts/antenna.py

# every MOS device's region and |vds| - |vdsat| in the whole regulator (schematics) at 10 mA and
# at no load, at each corner: printed, and written to doc/op_report.md
op-report: deps
	$(PYTHON) scripts/op_report.py

# the controller's self-checking testbench and reset test in Icarus
logic: deps
	$(PYTHON) benches/logic.py

# the model's long records (offset over 10,000 seeds, noise to 10 MHz, margin over load, PSRR), its
# parameters from a model bench run at each corner; too long for CI, recorded in doc/model.md
model-sweeps: rtl layout
	$(PYTHON) scripts/model_sweeps.py

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@set -e; for c in $(RUNS); do signoff run $$c; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: rtl pytest signoff pending

clean:
	rm -rf build
