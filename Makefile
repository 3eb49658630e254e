# TATSI: a 30 uA neural stimulus driver, SKY130 hard macro.
#   make            netlists, then the whole driver at typical into 50 kOhm: its figures, and
#                   doc/drive_typical.png (electrode current and both blocking-capacitor voltages)
#   make test       pytest, then `signoff run` on each configuration in signoff/
#   make netlist    xschem leaves into build/netlist/
#   make layout     tatsi_out drawn by Magic into build/layout/tatsi_out.gds, and its PNG
#   make crossings  each block's bench at the crossings of the ranges (outside CI), build/crossings/
#   make vccsel     tatsi_vccsel synthesised by Yosys into kit cells, for the loop bench
#   make loop-walk  the loop from reset at 20 kOhm, 31 pulses (outside CI): build/loop-walk.txt
#   make trim       the production trim on ngspice for 50 mismatch samples (outside CI):
#                   doc/trim_production.csv and doc/trim_histogram.png
#   make logic      tatsi_vccsel: Verilator's lint and the Icarus bench, into build/logic/
#   make flow       tatsi_vccsel through the stock OpenROAD flow (sky130hd), into build/flow/
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3
HOME     ?= /tmp

LEAVES   := tatsi_iref tatsi_out tatsi_ls tatsi_phase tatsi_cdiv tatsi_ladder tatsi_sacomp
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRIVE    := build/signoff/tatsi.sim.drive/spec/drive/tt_cseries_uf_0.0_rload_50000.0
CROSSING_CORNERS := ss_cold_vddhi,ff_hot_vddlo,ss_rc_high,ff_rc_low
CROSSING_BENCHES := iref irefstep ls phase comp divider out

.PHONY: all deps netlist layout vccsel typical test pytest signoff crossings trim loop-walk clean

all: typical

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# xschem wants $HOME/.xschem; it exits non-zero on an unconnected pin, which stops make.
# One run at a time: xschem runs started together can cut a netlist short.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<

netlist: $(NETLISTS)

# The drawn output stage: Magic in batch with the kit's generators, then a small PNG by KLayout.
MAGICRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
build/layout/tatsi_out.gds: layout/tatsi_out.tcl
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tatsi_out.tcl </dev/null
	test -s $@

doc/tatsi_out_layout.png: build/layout/tatsi_out.gds layout/tatsi_out_png.py
	@mkdir -p doc
	klayout -b -r layout/tatsi_out_png.py -rd gds=$< -rd png=$@

layout: build/layout/tatsi_out.gds doc/tatsi_out_layout.png

typical: deps netlist
	signoff sim signoff/tatsi.toml drive --corner tt --samples 0 --at rload=50e3 --at cseries_uf=0
	$(PYTHON) -m tatsi.plot $(DRIVE)/drive.txt doc/drive_typical.png

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: netlist layout vccsel
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

# every bench runs, failures too; the target fails at the end if one did
crossings: netlist layout
	@mkdir -p build/crossings; fail=0; \
	for b in $(CROSSING_BENCHES); do \
	  echo "== $$b at $(CROSSING_CORNERS)"; \
	  signoff sim crossings/crossings.toml $$b --corner $(CROSSING_CORNERS) --samples 0 \
	    > build/crossings/$$b.log 2>&1 || fail=1; \
	  grep -E "^row |^$$b " build/crossings/$$b.log; \
	done; exit $$fail

# tatsi_vccsel in kit cells (typical Liberty) for the loop bench, which runs it in Icarus
# inside ngspice (d_cosim) with the kit's functional cell models
HDLIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
build/vccsel/tatsi_vccsel.v: rtl/tatsi_vccsel.sv
	@mkdir -p build/vccsel
	yosys -q -p "read_verilog -sv $<; synth -top tatsi_vccsel -flatten; \
	  dfflibmap -liberty $(HDLIB); abc -liberty $(HDLIB); \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean; write_verilog -noattr $@"

vccsel: build/vccsel/tatsi_vccsel.v

# the loop's long walk, one corner; each pulse's line in build/loop-walk.txt (failures too)
loop-walk: netlist layout vccsel
	-signoff sim sweeps/loop_walk.toml loopwalk --corner tt --samples 0 --out build/loop-walk \
	  > build/loop-walk.log 2>&1
	cat build/loop-walk.log build/loop-walk/spec/loopwalk/tt/command.log | tee build/loop-walk.txt

# one mismatch sample a run folder, TRIM_JOBS at once; samples that fail are recorded too
TRIM_SAMPLES ?= 50
TRIM_JOBS    ?= 4
trim: netlist layout
	-signoff sim sweeps/production.toml production --corner tt --samples $(TRIM_SAMPLES) \
	  -j $(TRIM_JOBS) --out build/trim > build/trim.log 2>&1
	$(PYTHON) -m tatsi.production build/trim doc/trim_production.csv doc/trim_histogram.png

clean:
	rm -rf build

# the VCC select logic and its flow (signoff benches logic and flow)
.PHONY: logic flow
logic:
	sh tb/run.sh rtl/tatsi_vccsel.sv build/logic

flow:
	sh flow/run.sh build/flow
