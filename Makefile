# Dousamp build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias clockgen sampler ota
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/dousamp.toml

.PHONY: all netlists test sim check accuracy clean

all: netlists

netlists: $(NETLISTS)

# Keep undo in memory so that parallel batch runs do not collide in HOME.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

clean:
	rm -rf build spec
