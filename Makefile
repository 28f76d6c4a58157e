CELLS := varactor_pair gate_divider capacitor_bank cross_pair bias buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := varactor_pair capacitor_bank cross_pair
GENERATED := build/core/core.spice build/core/loads.spice $(CORE_LEAVES:%=build/core/%.spice) build/core/bias.spice
LAYOUT_SCRIPTS := $(filter-out layout/bias.tcl,$(wildcard layout/*.tcl))
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all netlists layout extract model lines return record line-modes sweeps budget python enable termination crosscap crossings band-pushing range-record test check clean

all: netlists layout extract model lines

netlists: $(NETLISTS) $(GENERATED)

# the core's schematic for LVS and extraction, and leaves that benches include themselves
build/core/core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/core.spice theta_tank/netlist.py
	@mkdir -p build/core
	$(PYTHON) -m theta_tank.netlist $@ $(CORE_LEAVES:%=build/xschem/%.spice) -- spice/core.spice

build/core/loads.spice: build/xschem/bias.spice build/xschem/buffer.spice theta_tank/netlist.py
	@mkdir -p build/core
	$(PYTHON) -m theta_tank.netlist $@ build/xschem/bias.spice build/xschem/buffer.spice

build/core/%.spice: build/xschem/%.spice theta_tank/netlist.py
	@mkdir -p build/core
	$(PYTHON) -m theta_tank.netlist $@ $<

# the Verilog-A model, one module a block
model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/$*.log 2>&1 || { cat build/model/$*.log >&2; exit 1; }

# the core and bias drawn in batch Magic, then EXTBlock added to their rppd
layout: build/layout/core.gds build/layout/bias.gds

build/layout/core.gds: $(LAYOUT_SCRIPTS) layout/mark_resistors.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/tank_lines.txt build/layout/return_paths.txt
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl >core.log 2>&1 </dev/null
	@test -s $@ || { echo "Magic wrote no core GDS; see build/layout/core.log" >&2; exit 1; }
	@test -s build/layout/tank_lines.txt || { echo "Magic wrote no tank_lines.txt; see build/layout/core.log" >&2; exit 1; }
	@test -s build/layout/return_paths.txt || { echo "Magic wrote no return_paths.txt; see build/layout/core.log" >&2; exit 1; }
	$${PYTHON_EXE:-python3} layout/mark_resistors.py $@

build/layout/bias.gds: layout/bias.tcl layout/mark_resistors.py
	@mkdir -p build/layout
	rm -f build/layout/bias.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bias.tcl >bias.log 2>&1 </dev/null
	@test -s $@ || { echo "Magic wrote no bias GDS; see build/layout/bias.log" >&2; exit 1; }
	$${PYTHON_EXE:-python3} layout/mark_resistors.py $@

# xschem exits without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no netlist for $*; see build/xschem/$*.log" >&2; rm -f $@; exit 1; }

python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# the main job needs the drawn and extracted core and the model, as a fresh clone has none of them
enable: netlists layout extract lines model python
	signoff sim signoff/theta_tank.toml enable --corner tt --at vtune=0.6
	$(PYTHON) -m theta_tank.plot build/signoff/theta_tank.sim.enable/spec/enable/tt_vtune_0.6/enable.dat build/enable_tt.png

# the tank lines' inductance and resistance from the drawn strips, as a segment network and as
# the lumped element that the level above the core carries; tank_lines.txt comes with the layout
lines: build/lines/lines.spice build/lines/network.spice build/lines/core_blocks.spice

build/lines/lines.spice build/lines/network.spice &: build/layout/core.gds layout/line_weights.toml theta_tank/lines.py
	$(PYTHON) -m theta_tank.lines build/layout/tank_lines.txt layout/line_weights.toml build/lines

# the extracted core with each block on its own tap, for the segment network in the lines benches
build/lines/core_blocks.spice: build/extracted/core_merged.spice theta_tank/blocks.py
	$(PYTHON) -m theta_tank.blocks build/extracted/core_merged.spice $@

# the tail current's return: the resistance of vss from M3's sources to the vss ports, the drop
# at the tail current, and the current density of the tail and supply paths against the kit's rule
return: build/layout/core.gds python
	@mkdir -p build/return
	$${PYTHON_EXE:-python3} layout/net_shapes.py build/layout/core.gds build/layout/return_paths.txt build/return/shapes.txt
	$(PYTHON) -m theta_tank.current_paths build/layout/return_paths.txt build/return/shapes.txt

# the tank lines' record: the block weights from the extracted core at tt, the lumped element
# reduced again with them, then the lumped element against the segment network at every corner
record: netlists layout extract lines model python
	$(PYTHON) -m theta_tank.lines_record weights
	$(MAKE) lines
	$(PYTHON) -m theta_tank.lines_record table

# enable transient behind the segment network, for modes away from the carrier, with the cross
# pair as extracted and on the kit's RF model
line-modes: netlists layout extract lines model python
	signoff sim signoff/theta_tank.toml line_modes --corner tt,slow,fast --at rf_cross=0,1

# Magic's extraction from signoff, then one device per group of parallel fingers, because a
# transient of the core with every finger a device of its own takes over ten minutes
extract: build/extracted/core_merged.spice build/extracted/bias_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds build/core/core.spice layout/merge_fingers.py
	signoff extract layout/extract.toml core
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice $@
	$(PYTHON) layout/wiring.py $@

build/extracted/bias_merged.spice: build/layout/bias.gds build/core/bias.spice layout/merge_fingers.py
	signoff extract layout/extract_bias.toml bias
	$(PYTHON) layout/merge_fingers.py build/extracted/bias.spice $@

termination: netlists python
	$(PYTHON) -m theta_tank.termination

# the cross-coupled pair's large-signal capacitance against amplitude, on its leaf schematic
crosscap: netlists python
	signoff sim signoff/theta_tank.toml crosscap --corner tt,slow,fast

band-pushing: netlists layout extract python
	$(PYTHON) -m theta_tank.band_pushing

# the extracted core's offset and range against the schematic, split into causes
range-record: all python
	$(PYTHON) -m theta_tank.range_record

crossings: netlists layout extract python
	$(PYTHON) -m theta_tank.crossings

# the model's tuning curve of every code at -20, 27 and 85 C at the three corners, recorded in doc/
sweeps: netlists layout extract model python
	$(PYTHON) -m theta_tank.sweeps

# the error budget from the last signoff run and the recorded sweeps
budget: python
	$(PYTHON) -m theta_tank.budget build/signoff/theta_tank/spec/values.csv doc/sweeps.csv doc/conditions.toml --rst doc/budget_table.rst

test: python
	$(PYTHON) -m pytest -q

check: netlists layout extract lines model test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
