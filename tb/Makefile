# run from the repository root: make -f tb/Makefile <target>
BUILD := build/tb
RTL := $(sort $(wildcard rtl/*.sv))
MODEL := model/rx_core.cpp model/rx_core.h model/codes_io.cpp model/codes_io.h
CHARACTERISATION ?= tests/cases/model/synthetic.char
PULSE ?= tests/cases/model/synthetic.pulse
CXXFLAGS := -std=c++17 -O2
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

.PHONY: all lint synth reset bench clean

all: lint synth reset bench

lint: $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module rx_logic $(RTL)

# the stock asap7 liberty files are gzipped, and dfflibmap wants a plain file
$(BUILD)/lib/.unpacked:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	mkdir -p $(BUILD)/lib
	for name in SIMPLE_LVT_TT_nldm_211120 AO_LVT_TT_nldm_211120 OA_LVT_TT_nldm_211120 INVBUF_LVT_TT_nldm_220122; do \
	  gzip -dc $(FLOW_HOME)/platforms/asap7/lib/NLDM/asap7sc7p5t_$$name.lib.gz > $(BUILD)/lib/$$name.lib || exit 1; \
	done
	cp $(FLOW_HOME)/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib $(BUILD)/lib/SEQ_LVT_TT_nldm_220123.lib
	touch $@

LIBERTY = $(addprefix -liberty $(BUILD)/lib/,SIMPLE_LVT_TT_nldm_211120.lib AO_LVT_TT_nldm_211120.lib \
          OA_LVT_TT_nldm_211120.lib INVBUF_LVT_TT_nldm_220122.lib SEQ_LVT_TT_nldm_220123.lib)

synth: $(BUILD)/lib/.unpacked $(RTL)
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang --top rx_logic $(RTL); \
	  synth -top rx_logic -flatten; \
	  dfflibmap -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* $(LIBERTY); \
	  abc -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* $(LIBERTY); \
	  opt_clean; \
	  tee -o $(BUILD)/synth_stat.txt stat $(LIBERTY); \
	  write_verilog -noattr $(BUILD)/rx_logic_asap7.v"
	@awk '/cells$$/ && !done { print "synth_cells = " $$1; done = 1 }' $(BUILD)/synth_stat.txt

$(BUILD)/reset_test: $(RTL) tb/reset_test.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ -s reset_test $(RTL) tb/reset_test.sv

reset: $(BUILD)/reset_test
	$(VVP) -n $(BUILD)/reset_test

$(BUILD)/logic_bench: $(RTL) $(MODEL) tb/logic_bench.cpp
	mkdir -p $(BUILD)
	$(VERILATOR) --cc --exe --build -j 2 -O2 --top-module rx_logic -Mdir $(BUILD)/obj \
	  -CFLAGS "$(CXXFLAGS) -I$(CURDIR)/model" -o $(CURDIR)/$@ \
	  $(RTL) $(CURDIR)/tb/logic_bench.cpp $(CURDIR)/model/rx_core.cpp $(CURDIR)/model/codes_io.cpp

bench: $(BUILD)/logic_bench
	$(BUILD)/logic_bench $(CHARACTERISATION) $(PULSE)

clean:
	rm -rf $(BUILD)
