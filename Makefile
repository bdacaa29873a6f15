# Dousamp build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := bias clockgen sampler ota
SCHEMATICS := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/dousamp.toml

.PHONY: all schematics netlists layout layout-png test sim check accuracy accuracy-normal accuracy-phase accuracy-fine crossings clean
.PHONY: wake-counts conditions plots flow rtl sequencer model

all: netlists

# The schematics are drawn from their device lists; check that they are current.
schematics:
	@mkdir -p build/draft
	@for leaf in $(LEAVES); do \
	  tclsh xschem/draft/sch.tcl xschem/draft/$$leaf.txt build/draft/$$leaf.sch || exit 1; \
	  cmp -s build/draft/$$leaf.sch xschem/$$leaf.sch || { echo "xschem/$$leaf.sch is not drawn from xschem/draft/$$leaf.txt"; exit 1; }; \
	done
	@echo "schematics match their device lists"

netlists: $(NETLISTS)

# Keep undo in memory so that parallel batch runs do not collide in HOME.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@test -s $@

DRAWN := sampler bias ota clockgen

layout: $(DRAWN:%=build/layout/%.gds)

# Magic goes on after a script error, so look for one in its log too.
build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "layout $*"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	  < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@! grep -n "^Error" build/layout/$*.log || { rm -f $@; exit 1; }
	@test -s $@

layout-png: $(DRAWN:%=build/layout/%.gds)
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# Route the sequencer through the stock flow, for the pd bench's transistor netlist.
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice
SEQUENCER_PORTS := clk rst_n sleep range enable precharge ready

flow: build/flow/sequencer.spice

build/flow/sequencer.spice: rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/sequencer.tcl flow/figures.tcl flow/spice.tcl
	@rm -f $@
	tclsh flow/sequencer.tcl build/flow/run
	tclsh flow/spice.tcl build/flow/run/sequencer.v $(KIT_SPICE) $@ "$(SEQUENCER_PORTS)"

test:
	tclsh tests/all.tcl

# The co-simulated sequencer for the wake and startup decks; its timescale is in the command file.
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer.f
	@mkdir -p build/rtl
	@echo "compile sequencer"
	@iverilog -g2012 -Wall -o $@ -c rtl/sequencer.f

# Run the sequencer's testbench with the model and its reset test, as the sequencer bench does.
sequencer:
	tclsh tb/sequencer.tcl

sim: netlists layout
	signoff sim $(CONFIG) sfdr --corner tt --samples 0

check: schematics netlists layout rtl test flow
	signoff run $(CONFIG)
	signoff run signoff/sampler.toml
	signoff run signoff/bias.toml
	signoff run signoff/ota.toml
	signoff run signoff/clockgen.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Run the model bench alone: block runs, the transistors' sfdr deck and the model's records.
model: netlists layout
	signoff sim $(CONFIG) model --corner tt

# The three runs are independent, so make -j 3 accuracy runs them side by side.
ACCURACY := build/accuracy

accuracy: accuracy-normal accuracy-phase accuracy-fine
	tclsh measure/agree.tcl sfdr_db 1.0 \
	  $(ACCURACY)/normal/spec/sfdr/tt/post.log \
	  $(ACCURACY)/phase/spec/sfdr/tt_phase_37.0/post.log \
	  $(ACCURACY)/fine/spec/sfdr_fine/tt/post.log

accuracy-normal: netlists layout
	signoff sim $(CONFIG) sfdr --corner tt --samples 0 --out $(ACCURACY)/normal

# Start the input sine 37 degrees later: a settled record gives the same harmonics.
accuracy-phase: netlists layout
	signoff sim $(CONFIG) sfdr --corner tt --samples 0 --at phase=37 --out $(ACCURACY)/phase

accuracy-fine: netlists layout
	signoff sim $(CONFIG) sfdr_fine --corner tt --out $(ACCURACY)/fine

# Run each block's shortest bench at the crossing corners, two corners at a time.
CROSSING_CORNERS := ff_hot_lowv,ff_cold ss_cold_lowrc,ss_hot_lowrc ff_hot_highrc,ff_cold_highrc
CROSSING_BENCHES := biasrun clocks switches ota_dc loop

crossings: netlists layout
	@mkdir -p build/crossings
	@cat $(CONFIG) benches/crossings.toml > build/crossings/dousamp.toml
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  case $$bench in loop) at="--at range=0,1";; *) at="";; esac; \
	  for corners in $(CROSSING_CORNERS); do \
	    echo "signoff sim build/crossings/dousamp.toml $$bench --corner $$corners --samples 0 $$at"; \
	    signoff sim build/crossings/dousamp.toml $$bench --corner $$corners --samples 0 $$at || status=1; \
	  done; \
	done > build/crossings/crossings.log 2>&1; \
	cat build/crossings/crossings.log; exit $$status

# Run wake with one to four cycles of precharge on each range, for the sequencer's counts.
WAKE_COUNT_CORNERS := ss_cold,ss_hot,ff_hot

wake-counts: netlists layout
	signoff sim $(CONFIG) wake_counts --corner $(WAKE_COUNT_CORNERS) --samples 0 --at cycles=1,2,3,4 -j 2 --out build/wakecounts/high
	signoff sim $(CONFIG) wake_counts_low --corner $(WAKE_COUNT_CORNERS) --samples 0 --at cycles=1,2,3,4 -j 2 --out build/wakecounts/low

# Run sfdr at the slowest corner over the clock's duty cycle, the reference current and the input common mode.
CONDITION_CORNER := ss_hot

conditions: netlists layout
	signoff sim $(CONFIG) sfdr --corner $(CONDITION_CORNER) --samples 0 --at duty=0.4,0.6 -j 2 --out build/conditions/duty
	signoff sim $(CONFIG) sfdr --corner $(CONDITION_CORNER) --samples 0 --at irefdc=9e-6,11e-6 -j 2 --out build/conditions/iref
	signoff sim $(CONFIG) sfdr --corner $(CONDITION_CORNER) --samples 0 --at vicm=0.8,1.0 -j 2 --out build/conditions/vicm

# Draw the datasheet's plots from the last make check run at tt.
PLOT_RUN := build/signoff/dousamp

plots: layout-png
	@command -v gnuplot > /dev/null || { echo "plots: gnuplot is missing (Debian package gnuplot-nox)"; exit 1; }
	tclsh doc/plots/tables.tcl $(PLOT_RUN) build/plots
	gnuplot -e "tables='build/plots'; out='doc'" doc/plots/plots.gp

clean:
	rm -rf build spec
