LOGIC_MK := $(lastword $(MAKEFILE_LIST))

# KIT AND TOOLS
PDK_ROOT ?= /opt/pdk
LOGIC_STDCELL ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(LOGIC_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELL_SPICE := $(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice
IVERILOG ?= iverilog
YOSYS ?= yosys
PYTHON ?= python3

# FILES
LOGIC_RTL := rtl/refresh_sequencer.sv
LOGIC_WRAPPER := rtl/refresh_sequencer_cosim.sv
LOGIC_VVP := build/rtl/refresh_sequencer_cosim.vvp
LOGIC_BLIF := build/rtl/refresh_sequencer_cells.blif
LOGIC_CELLS := build/rtl/refresh_sequencer_cells.spice
LOGIC_CELLS_VERILOG := build/rtl/refresh_sequencer_cells.v

.PHONY: rtl cells logic-test

rtl: $(LOGIC_VVP)

cells: $(LOGIC_CELLS) $(LOGIC_CELLS_VERILOG)

logic-test: rtl cells
	$(PYTHON) -m pytest -q tests/test_sequencer.py

build/rtl:
	mkdir -p $@

# D_COSIM WRAPPER
$(LOGIC_VVP): $(LOGIC_RTL) $(LOGIC_WRAPPER) $(LOGIC_MK) | build/rtl
	$(IVERILOG) -g2012 -s refresh_sequencer_cosim -o $@ $(LOGIC_RTL) $(LOGIC_WRAPPER)

# SYNTHESIS
# The kit has no set flop, so dfrbp_1 is forced and its Q_N drives the outputs that reset high.
# Internal nets are renamed and split so that the BLIF has no aliases left to translate.
# The same run writes the mapped netlist as Verilog, so both netlists carry the same net names.
LOGIC_SYNTH := read_liberty -lib $(LOGIC_LIBERTY); read_slang $(LOGIC_RTL); \
	synth -top refresh_sequencer -flatten; \
	dfflibmap -liberty $(LOGIC_LIBERTY) -dont_use sg13g2_dfrbpq_*; \
	abc -liberty $(LOGIC_LIBERTY); \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	splitnets; rename -hide w:*; opt_clean -purge; rename -enumerate; \
	check -assert; \
	tee -q -o build/rtl/refresh_sequencer_cells.stat stat -liberty $(LOGIC_LIBERTY); \
	write_blif -gates -impltf $(LOGIC_BLIF); \
	write_verilog -noattr $(LOGIC_CELLS_VERILOG)

$(LOGIC_BLIF) $(LOGIC_CELLS_VERILOG) &: $(LOGIC_RTL) $(LOGIC_MK) | build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/refresh_sequencer_synth.log -p '$(LOGIC_SYNTH)'

# CELL NETLIST
# Pins are placed in the order of the kit's own subcircuits, which it reads by name from
# the kit's netlist. Any pin left open, any leftover .names line or any other port list stops the build.
define LOGIC_BLIF_TO_SPICE
BEGIN {
    while ((getline line < kit) > 0) {
        count = split(line, field)
        if (tolower(field[1]) != ".subckt") continue
        kit_cells++
        pins[field[2]] = ""
        for (i = 3; i <= count; i++) pins[field[2]] = pins[field[2]] " " field[i]
    }
    if (kit_cells == 0) fail("no subcircuits in " kit)
    print ".subckt refresh_sequencer_cells vdd vss clk rst_n pd bias_ok clk_lost refresh bypass ready"
}
function fail(message) { print "logic.mk: " message > "/dev/stderr"; failed = 1; exit 1 }
function net(name) { gsub(/[^A-Za-z0-9_]/, "_", name); return name }
/^#/ || /^$$/ { next }
/^\.model/ { next }
/^\.inputs/ { if ($$0 != ".inputs clk rst_n pd bias_ok clk_lost") fail("inputs: " $$0); next }
/^\.outputs/ { if ($$0 != ".outputs refresh bypass ready") fail("outputs: " $$0); next }
/^\.gate/ {
    cell = $$2
    if (!(cell in pins)) fail("cell not in kit: " cell)
    delete conn
    for (i = 3; i <= NF; i++) { split($$i, pair, "="); conn[pair[1]] = net(pair[2]) }
    split(substr(pins[cell], 2), order, " ")
    line = "X" ++instances
    for (i = 1; i in order; i++) {
        pin = order[i]
        if (pin == "VDD") line = line " vdd"
        else if (pin == "VSS") line = line " vss"
        else if (pin in conn) line = line " " conn[pin]
        else fail("pin " pin " of " cell " is open")
    }
    print line " " cell
    next
}
/^\.end$$/ { ended = 1; next }
{ fail("unexpected line: " $$0) }
END {
    if (failed) exit 1
    if (!ended || instances == 0) { print "logic.mk: truncated netlist" > "/dev/stderr"; exit 1 }
    print ".ends"
}
endef
export LOGIC_BLIF_TO_SPICE

$(LOGIC_CELLS): $(LOGIC_BLIF) $(LOGIC_MK)
	awk -v kit=$(LOGIC_CELL_SPICE) "$$LOGIC_BLIF_TO_SPICE" $(LOGIC_BLIF) > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# OPENROAD FLOW
# The stock flow in $(FLOW_HOME) places and routes the sequencer into build/flow. The flow bench
# of the sign-off runs the same script.
.PHONY: flow

flow:
	$(PYTHON) benches/flow.py

# D_COSIM CHECK
# The sequencer through d_cosim and the kit's buffers, with its clock counts checked: a wrapper
# whose bit order is wrong runs without an error and does nothing. ngspice lowers the case of
# sim_args, so the compiled file is linked into the run folder and named by a relative path.
COSIM_DIR := build/cosim_check
COSIM_OSDI := mosvar psp103 psp103_nqs r3_cmc

.PHONY: cosim-check

cosim-check: $(LOGIC_VVP)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(LOGIC_VVP)) $(COSIM_DIR)/refresh_sequencer_cosim.vvp
	for model in $(COSIM_OSDI); do echo "osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$$model.osdi"; done \
		> $(COSIM_DIR)/.spiceinit
	sed -e 's|$$ROOT|$(abspath .)|g' -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' tb/sequencer_cosim_tb.sp > $(COSIM_DIR)/sequencer_cosim_tb.sp
	cd $(COSIM_DIR) && HOME=$(abspath $(COSIM_DIR)) ngspice -b sequencer_cosim_tb.sp > run.log 2>&1 \
		|| { cat $(COSIM_DIR)/run.log; exit 1; }
	grep -q '^sequencer_cosim: PASS' $(COSIM_DIR)/run.log || { cat $(COSIM_DIR)/run.log; exit 1; }
	grep -E '^(settle_clocks|reset_clocks|sequencer_cosim)' $(COSIM_DIR)/run.log
