# ocotillo-match build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff
XSCHEM ?= xschem

CELLS_XSCHEM := dck_cell nor11t_cell
XSCHEM_NETLISTS := $(CELLS_XSCHEM:%=build/xschem/%.spice)
NETLISTS := netlist/cam_row.spice netlist/crit_bitrow.spice netlist/row15.spice \
	netlist/crit_array.spice netlist/cam_array.spice netlist/cam_unit.spice netlist/unit_array.spice
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))

SWEEP_CORNERS := tt ss_cold ff_hot fs_hot sf_hot

.PHONY: all netlists cosim layout lef layout-png cam model flow ctrl test unit signoff strike-sweep clean

all: netlists lef cam

netlists: $(XSCHEM_NETLISTS) $(NETLISTS) benches/cam.sp benches/unit.sp benches/core.sp benches/power.sp benches/standby.sp cosim

# the controller and its host for the whole-CAM bench, co-simulated by ngspice's d_cosim
IVERILOG ?= iverilog
cosim: build/cosim/cam_cosim.vvp

benches/cam_cosim.sv: benches/cam.sp

build/cosim/cam_cosim.vvp: rtl/cam_ctrl.sv benches/cam_cosim.sv
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ rtl/cam_ctrl.sv benches/cam_cosim.sv

# xschem cells
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	$(XSCHEM) -n -s -q -x -r --rcfile xschem/xschemrc -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem left a missing symbol in $@"; rm -f $@; exit 1; }

# drawn cells, into build/layout
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := ignore_pd dck_cell ml_sense nor11t_cell wl_driver decap sl_driver write_driver column_foot cam_unit cam_core

layout: build/layout/cam_unit.mag

build/layout/cam_unit.mag: layout/draw.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/draw.tcl) > draw.log 2>&1 \
		|| { tail -20 draw.log; exit 1; }
	@for cell in $(LAYOUT_CELLS); do \
		test -s build/layout/$$cell.mag || { echo "draw.tcl wrote no $$cell.mag"; exit 1; }; \
	done

# the core's abstract for placement: size, pins and obstructions
lef: build/cam_core.lef

build/cam_core.lef: build/layout/cam_unit.mag
	cd build/layout && printf 'load cam_core\nlef write ../cam_core -hide\nquit -noprompt\n' > lef.tcl \
		&& $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) lef.tcl > lef.log 2>&1 \
		|| { tail -20 lef.log; exit 1; }
	@grep -q '^MACRO cam_core' $@ || { echo "Magic wrote no cam_core LEF"; exit 1; }

# the unit's and the core's pictures for the docs, from the GDS that Magic writes
layout-png: build/layout/cam_unit.mag
	cd build/layout && printf 'load cam_unit\ngds write cam_unit.gds\nload cam_core\ngds write cam_core.gds\nquit -noprompt\n' > gds.tcl \
		&& $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) gds.tcl > gds.log 2>&1
	$(PYTHON_EXE) scripts/layout_png.py build/layout/cam_unit.gds cam_unit doc/cam_unit_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/cam_core.gds cam_core doc/cam_core_layout.png

# array levels and the whole-CAM bench
$(NETLISTS) &: scripts/gen_netlist.tcl scripts/spice_text.tcl scripts/tile_ports.tcl
	$(TCLSH) scripts/gen_netlist.tcl

benches/%.sp: scripts/gen_cam_bench.tcl scripts/spice_text.tcl tests/cases/%_sequence.txt
	$(TCLSH) scripts/gen_cam_bench.tcl $*

benches/power.sp: scripts/gen_power_stimulus.tcl scripts/tile_ports.tcl
	$(TCLSH) scripts/gen_power_stimulus.tcl

benches/standby.sp: scripts/gen_standby.tcl scripts/spice_text.tcl
	$(TCLSH) scripts/gen_standby.tcl

# whole CAM at typical, on the drawn cells
cam: netlists layout
	$(SIGNOFF) sim signoff/ocotillo.toml cam --corner tt

# real-number model with its one-bit-miss testbench
model: build/model/word_miss.vvp

build/model/word_miss.vvp: model/cam_model.sv model/word_miss_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -s word_miss_tb -o $@ $^

# controller through the stock OpenROAD flow, into build/flow
flow:
	$(SIGNOFF) sim signoff/ocotillo.toml flow

# controller bench and reset test around the model at tt, and the upset campaign
ctrl: netlists layout
	$(SIGNOFF) sim signoff/ocotillo.toml ctrl

test: unit signoff


unit: netlists
	$(TCLSH) tests/write_power_checks.tcl
	$(TCLSH) tests/miss_bounce_checks.tcl
	$(TCLSH) tests/unit_bench_checks.tcl
	$(TCLSH) tests/core_bench_checks.tcl
	$(TCLSH) tests/cam_bench_checks.tcl
	$(TCLSH) tests/ports_checks.tcl
	$(TCLSH) tests/model_checks.tcl
	$(TCLSH) tests/flow_checks.tcl
	$(TCLSH) tests/cone_checks.tcl
	$(TCLSH) tests/ctrl_checks.tcl
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each log printed whole once all have ended. The whole core's
# bench holds about 6.5 GB in ngspice, so its corners run one at a time beside the models' run.
signoff: netlists layout lef
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		case $$name in cam_core) jobs="-j 1" ;; *) jobs="" ;; esac; \
		( $(SIGNOFF) run $$config $$jobs > build/logs/signoff_$$name.log 2>&1; \
		  echo $$? > build/logs/signoff_$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config"; \
		cat build/logs/signoff_$$name.log; \
		test "$$(cat build/logs/signoff_$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

# strikes of 1.5 to 20 times each node's own Qcrit, every corner; too long for CI
strike-sweep: netlists layout
	@set -e; for corner in $(SWEEP_CORNERS); do \
		$(SIGNOFF) sim signoff/ocotillo.toml strike_sweep --corner $$corner -j 1 --out build/strike_sweep/$$corner; \
	done
	$(PYTHON) sim/strike_sweep.py --summary build/strike_sweep

# datasheet curves: named runs into build/plots, then doc/*.png through gnuplot
.PHONY: plots
PLOT_CORNERS := tt ss_cold ff_hot fs_hot sf_hot

plots: netlists layout
	@set -e; for corner in $(PLOT_CORNERS); do \
		$(SIGNOFF) sim signoff/ocotillo.toml miss --corner $$corner --samples 0 -j 1 --out build/plots/miss/$$corner; \
		$(SIGNOFF) sim signoff/ocotillo.toml qcrit --corner $$corner --samples 0 -j 1 --out build/plots/qcrit/$$corner; \
	done
	$(SIGNOFF) sim signoff/ocotillo.toml strike_sweep --corner tt --samples 0 -j 1 --out build/plots/strike_sweep/tt
	$(SIGNOFF) sim signoff/ocotillo.toml bounce --corner fs_hot --samples 0 -j 1 --out build/plots/bounce/fs_hot
	$(TCLSH) scripts/plots.tcl build/plots doc

clean:
	rm -rf build
