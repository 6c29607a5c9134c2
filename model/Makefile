ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
MODEL := $(ROOT)/model
BUILD := $(ROOT)/build/model
VERILATED := $(BUILD)/obj_dir
VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -fPIC -fvisibility=hidden -Wall -Wextra
INCLUDES := -I$(MODEL) -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
LOGIC_LIBS := $(VERILATED)/Vrx_logic__ALL.a $(VERILATED)/libverilated.a
LDLIBS := -pthread -latomic

RTL := $(sort $(wildcard $(ROOT)/rtl/*.sv))
CORE := rx_core codes_io
LOOP := logic_loop training

.PHONY: all clean

all: $(BUILD)/hesvar_rx.so $(BUILD)/hesvar_rx.ami $(BUILD)/hesvar_rx.ibs $(BUILD)/hesvar_train $(BUILD)/hesvar_eye

# the logic is built with -fPIC so that it can go into the shared object
$(VERILATED)/Vrx_logic__ALL.a: $(RTL)
	@test -n "$(RTL)" || { echo "model: no rtl/*.sv to verilate" >&2; exit 1; }
	@mkdir -p $(BUILD)
	$(VERILATOR) --cc --build --build-jobs 1 -Wno-fatal -CFLAGS -fPIC -CFLAGS -O2 --top-module rx_logic -Mdir $(VERILATED) $(RTL) > $(BUILD)/verilator.log
$(VERILATED)/libverilated.a: $(VERILATED)/Vrx_logic__ALL.a

$(BUILD)/%.o: $(MODEL)/%.cpp $(wildcard $(MODEL)/*.h) | $(BUILD)
	$(CXX) $(CXXFLAGS) -I$(MODEL) -c $< -o $@

$(BUILD)/logic_loop.o $(BUILD)/training.o $(BUILD)/hesvar_train.o $(BUILD)/hesvar_ami.o: $(VERILATED)/Vrx_logic__ALL.a
$(BUILD)/logic_loop.o $(BUILD)/training.o $(BUILD)/hesvar_train.o $(BUILD)/hesvar_ami.o: $(BUILD)/%.o: $(MODEL)/%.cpp $(wildcard $(MODEL)/*.h)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

$(BUILD)/hesvar_rx.so: $(patsubst %,$(BUILD)/%.o,$(CORE) $(LOOP) hesvar_ami) $(LOGIC_LIBS) $(MODEL)/hesvar_ami.map
	$(CXX) $(CXXFLAGS) -shared -Wl,--version-script=$(MODEL)/hesvar_ami.map -o $@ \
	    $(patsubst %,$(BUILD)/%.o,$(CORE) $(LOOP) hesvar_ami) $(LOGIC_LIBS) $(LDLIBS)

$(BUILD)/hesvar_train: $(patsubst %,$(BUILD)/%.o,$(CORE) $(LOOP) hesvar_train) $(LOGIC_LIBS)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(LDLIBS)

$(BUILD)/hesvar_eye: $(patsubst %,$(BUILD)/%.o,$(CORE) hesvar_eye)
	$(CXX) $(CXXFLAGS) -o $@ $^

# the shared object ships with its .ami and .ibs beside it
$(BUILD)/hesvar_rx.ami $(BUILD)/hesvar_rx.ibs: $(BUILD)/%: $(MODEL)/% | $(BUILD)
	cp $< $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
