# Agalume LC lens driver: build and check.
#   make sim     the main job: the whole driver at typical, VREF 1.5 V (figures + plot)
#   make whole   every whole-driver bench at one corner (CORNER=tt)
#   make check   everything from source, the short tests and signoff on each configuration
SHELL := /bin/bash
export TMPDIR := /tmp
PYTHON ?= python3
SIGNOFF ?= signoff
CTRL := ctrl_clk ctrl_ch
CTRL_SPICE := $(CTRL:%=build/ctrl/%_sc.spice) build/ctrl/ctrl_clk_cosim.spice build/ctrl/ctrl_cosim.vvp
SC_V := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all ctrl sim whole tables test check clean ctrl-bench ctrl-reset flow
all: ctrl

# ---------------------------------------------------------------- controller
# Yosys (synthesis to sky130_fd_sc_hd), then OpenROAD's CDL writer adds the cells' power pins.
# Two forms of each leaf: as kit transistor cells (ctrl_clk_sc, ctrl_ch_sc: the controller benches
# blk_ctrl and blk_ctrl_ch) and co-simulated (ctrl_clk, ctrl_ch: the gate netlist in Icarus through
# ngspice's d_cosim, with bridges and kit buffers; every whole-driver deck).
ctrl: $(CTRL_SPICE)
build/ctrl/%.v: rtl/%.sv scripts/synth_ctrl.tcl
	@mkdir -p build/ctrl
	TOP=$* SRC=$< OUT=$@ yosys -q -c scripts/synth_ctrl.tcl > build/ctrl/$*.yosys.log 2>&1 \
	  || { tail -20 build/ctrl/$*.yosys.log; exit 1; }
# The kit cells it uses are extracted from the kit's layout views by Magic (device junctions
# and node capacitances of at least CTHRESH fF, no resistance): the kit's own SPICE views carry
# neither, and there the flops' internal nodes switch in picoseconds (doc/failures.md, 27).
CTHRESH := 0.1
build/ctrl/%_sc.spice build/ctrl/%.cdl: build/ctrl/%.v scripts/ctrl_cdl.tcl scripts/ctrl_ports.py scripts/extract_sc.tcl scripts/ctrl_leaf.py
	TOP=$* NETLIST=$< OUT=build/ctrl/$*.cdl openroad -no_init -exit scripts/ctrl_cdl.tcl \
	  > build/ctrl/$*.openroad.log 2>&1 || { tail -20 build/ctrl/$*.openroad.log; exit 1; }
	$(PYTHON) scripts/ctrl_ports.py build/ctrl/$*.cdl $* cells/agalume.spice cells/agalume_ch.spice
	@mkdir -p build/ctrl/sc_$*
	CELLS="$$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' build/ctrl/$*.cdl | sort -u | tr '\n' ' ')" \
	  OUT=build/ctrl/sc_$* CTHRESH=$(CTHRESH) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc scripts/extract_sc.tcl \
	  > build/ctrl/sc_$*.magic.log 2>&1 || { tail -20 build/ctrl/sc_$*.magic.log; exit 1; }
	$(PYTHON) scripts/ctrl_leaf.py build/ctrl/$*.cdl build/ctrl/sc_$* build/ctrl/$*_sc.spice $*_sc
# co-simulated leaves and the compiled wrapper (scripts/ctrl_cosim.py; one Icarus instance for all)
build/ctrl/ctrl_clk_cosim.spice build/ctrl/ctrl_ch_cosim.spice build/ctrl/ctrl_cosim.v: \
  scripts/ctrl_cosim.py build/ctrl/ctrl_clk.v build/ctrl/ctrl_ch.v build/ctrl/ctrl_clk.cdl build/ctrl/ctrl_ch.cdl
	$(PYTHON) scripts/ctrl_cosim.py build/ctrl build/ctrl/ctrl_clk.v build/ctrl/ctrl_clk.cdl \
	  build/ctrl/ctrl_ch.v build/ctrl/ctrl_ch.cdl
# The kit's functional models declare a 1 ps precision, which would set the co-simulation's
# tick; a build copy at 1 ns precision (the delays stay 1 ns a cell) keeps the shim's tick at 1 ns
# (scripts/ctrl_cosim.py says why).
build/ctrl/sc_1ns/%.v: $(SC_V)/%.v
	@mkdir -p build/ctrl/sc_1ns
	sed 's#^`timescale 1ns / 1ps#`timescale 1ns / 1ns#' $< > $@
	@! grep -q '^`timescale.*ps' $@ || { echo "ctrl: $@ keeps a ps timescale"; exit 1; }
build/ctrl/ctrl_cosim.vvp: build/ctrl/ctrl_cosim.v build/ctrl/ctrl_clk.v build/ctrl/ctrl_ch.v \
  build/ctrl/sc_1ns/primitives.v build/ctrl/sc_1ns/sky130_fd_sc_hd.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s ctrl_cosim -o $@ $^

# ---------------------------------------------------------------- main job
# The whole driver at typical, VREF 1.5 V: its figures, and a plot of VDC and OUTP-OUTN.
sim: ctrl
	@mkdir -p build
	$(SIGNOFF) sim signoff/agalume.toml reg_1v5 --corner tt --out build/signoff/sim
	$(PYTHON) scripts/plot_sim.py build/signoff/sim/spec/reg_1v5/tt/reg.raw build/sim_reg_1v5.png

# ---------------------------------------------------------------- whole-driver runs at one corner
# Every whole-driver bench at one corner (CORNER=tt by default), one signoff sim each, as many at
# once as the machine has cores; the figures go to build/whole/BENCH.log. CI runs the same
# benches at every corner of their rows (make check).
CORNER ?= tt
WHOLE := reg_1v5 reg_2v4 reg_0v3 rampdown rampup startup startup_late startup_early step0v9 stress stress_1v5
whole: ctrl
	@mkdir -p build/whole
	@printf '%s\n' $(WHOLE) | xargs -P $$(nproc) -I{} sh -c \
	  '$(SIGNOFF) sim signoff/agalume.toml {} --corner $(CORNER) --samples 0 --out build/whole/{} > build/whole/{}.log 2>&1; \
	   echo "{}: exit $$?"; grep -h "^row " build/whole/{}.log'

# ---------------------------------------------------------------- gm/ID and delay tables
# Written by scripts/gmid.py through signoff's corner headers; copied to doc/tables/.
tables: ctrl
	$(SIGNOFF) sim signoff/agalume.toml gmid --corner tt,slow,fast --out build/signoff/tables
	@mkdir -p doc/tables
	for c in tt slow fast; do cp build/signoff/tables/spec/gmid/$$c/gmid_$$c.csv build/signoff/tables/spec/gmid/$$c/delay_$$c.csv doc/tables/; done

# ---------------------------------------------------------------- short tests
test:
	@mkdir -p build/tests
	iverilog -g2012 -o build/tests/ctrl_r2 tests/ctrl_r2_tb.sv rtl/ctrl_ch.sv
	vvp -N build/tests/ctrl_r2
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- everything
check: ctrl test
	@for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$cfg"; \
	  $(SIGNOFF) run $$cfg || exit 1; \
	done

clean:
	rm -rf build

# ---------------------------------------------------------------- controller benches (Icarus)
ctrl-bench:
	@mkdir -p build/tests
	@iverilog -g2012 -o build/tests/ctrl_tb tests/ctrl_tb.sv rtl/ctrl_clk.sv rtl/ctrl_ch.sv
	@vvp -N build/tests/ctrl_tb | grep -v '\$$finish'
ctrl-reset: build/ctrl/ctrl_clk.v build/ctrl/ctrl_ch.v
	@mkdir -p build/tests
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/tests/ctrl_reset tests/ctrl_reset_tb.sv \
	  build/ctrl/ctrl_clk.v build/ctrl/ctrl_ch.v $(SC_V)/primitives.v $(SC_V)/sky130_fd_sc_hd.v
	@vvp -N build/tests/ctrl_reset | grep -v '\$$finish'
flow:
	bash scripts/flow.sh build/flow
