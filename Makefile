# DOLMA build, benches and tests
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# a run's values for `make datasheet`, and the cores the long sweeps give signoff sim
VALUES ?= build/signoff/dolma/spec/values.csv
EA_VALUES ?= build/signoff/dolma_ea/spec/values.csv
PASS_VALUES ?= build/signoff/dolma_pass/spec/values.csv
DRV_VALUES ?= build/signoff/dolma_drv/spec/values.csv
DAC_VALUES ?= build/signoff/dolma_dac/spec/values.csv
JOBS ?= 2

# Python packages the benches, the layout script, the model and the tests import
PYPACKAGES := numpy scipy gdstk klayout matplotlib pytest
PYDEPS := build/pydeps.stamp

.PHONY: all deps gmid rtl layout sim flow test pytest signoff pending calibration-seeds crossings plots model-sweeps clean logic \
	datasheet cload-sweep tolerances antenna op-report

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

# the drawn blocks, each from its schematic by its own script (the GDS stays in build/), and the
# pass's reduced extraction that the macro's benches simulate
layout: build/gds/dolma_ea.gds build/gds/dolma_pass.gds build/gds/dolma_drv.gds build/gds/dolma_dac.gds \
	build/pex/dolma_pass.spice

build/gds/dolma_ea.gds: scripts/layout_ea.py spice/dolma_ea.spice $(PYDEPS)
	$(PYTHON) scripts/layout_ea.py --gds $@ --png doc/plots/dolma_ea_layout.png

build/gds/dolma_pass.gds: scripts/layout_pass.py scripts/layout_ea.py spice/dolma_pass.spice $(PYDEPS)
	$(PYTHON) scripts/layout_pass.py --gds $@ --png doc/plots/dolma_pass_layout.png

build/gds/dolma_drv.gds: scripts/layout_drv.py scripts/layout_ea.py spice/dolma_drv.spice $(PYDEPS)
	$(PYTHON) scripts/layout_drv.py --gds $@ --png doc/plots/dolma_drv_layout.png

build/gds/dolma_dac.gds: scripts/layout_dac.py scripts/layout_ea.py spice/dolma_dac.spice $(PYDEPS)
	$(PYTHON) scripts/layout_dac.py --gds $@ --png doc/plots/dolma_dac_layout.png

# Magic's extraction through signoff extract (the block's own configuration: the pass with wire
# resistance), then scripts/reduce_pex.py: alike fingers on one net merged, every net lumped at its
# port; signoff/dolma.toml names it as the pass's extracted netlist
build/pex/dolma_%.spice: build/gds/dolma_%.gds signoff/dolma_%.toml spice/dolma_%.spice scripts/reduce_pex.py
	signoff extract signoff/dolma_$*.toml dolma_$* --out build/pex/run_$* --to build/pex/magic
	$(PYTHON) scripts/reduce_pex.py --lump build/pex/magic/dolma_$*.spice -o $@

# start-up bench at the typical corner: ramp, calibrate, regulate; builds the logic and the amplifier's
# layout that the bench simulates
sim: rtl layout
	signoff sim signoff/dolma.toml startup --corner tt

# dolma_ctrl through the kit's stock OpenROAD flow to a routed block (build/flow), timed at the slow
# and fast corners; prints slack, route violations and run time
flow:
	bash flow/run.sh

# the full transient calibration (start-up bench) on 16 mismatch seeds at each corner; too long for CI,
# written into doc/datasheet.md ("Output accuracy over mismatch") with its commit
calibration-seeds: rtl layout
	$(PYTHON) scripts/sweeps.py seeds -j $(JOBS)

# each block's shortest bench and the whole start-up at the crossings; too long for CI, recorded in
# doc/crossings.md
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

# doc/plots/*.png from typical-corner runs, and PSRR at the three corners (needs matplotlib). The
# load-step bench exits 1 on its rows still pending at tt; plots.py reads the wave it writes and fails
# if that is missing.
plots: rtl layout
	signoff sim signoff/dolma.toml loop --corner tt
	signoff sim signoff/dolma.toml noise --corner tt --at iload=1e-4,1e-2,2e-2
	signoff sim signoff/dolma.toml psrr --corner tt,slow_cold,fast_hot --at iload=1e-4,1e-3,2e-2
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

# the largest capacitance added at vout that keeps the loop's margin, over load and corner (loop
# bench); too long for CI, written into doc/datasheet.md with its commit
cload-sweep: rtl layout
	$(PYTHON) scripts/sweeps.py cload -j $(JOBS)

# start-up and loop benches with vref, ibias and the controller's clock off nominal; too long for CI,
# written into doc/datasheet.md with its commit
tolerances: rtl layout
	$(PYTHON) scripts/sweeps.py tolerances -j $(JOBS)

# the generated tables of doc/datasheet.md, README.md and doc/model.md from a run's values
# (signoff run of every configuration in signoff/)
datasheet:
	$(PYTHON) scripts/datasheet_table.py --values $(VALUES) --ea-values $(EA_VALUES) \
	  --pass-values $(PASS_VALUES) --drv-values $(DRV_VALUES) --dac-values $(DAC_VALUES)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@set -e; for c in $(RUNS); do signoff run $$c; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: rtl pytest signoff pending

clean:
	rm -rf build
