CELLS := varactor_pair gate_divider capacitor_bank cross_pair bias buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists python enable test check clean

all: netlists

netlists: $(NETLISTS)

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

enable: netlists python
	signoff sim signoff/theta_tank.toml enable --corner tt --at vtune=0.6
	$(PYTHON) -m theta_tank.plot build/signoff/theta_tank.sim.enable/spec/enable/tt_vtune_0.6/enable.dat build/enable_tt.png

test: python
	$(PYTHON) -m pytest -q

check: netlists test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
