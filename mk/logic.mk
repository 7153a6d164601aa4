# Search logic, model and measurement

PYTHON ?= build/venv/bin/python
LOGIC_DIR := build/logic
LOGIC_RTL := rtl/bohx2_cal.sv
COSIM_RTL := rtl/bohx2_cal_cosim.sv $(LOGIC_RTL)

.PHONY: logic cosim logic-bench logic-test

# compile the search RTL for cocotb
logic: $(LOGIC_DIR)/verilator/bohx2_cal

$(LOGIC_DIR)/verilator/bohx2_cal: $(LOGIC_RTL) model/search.py $(VENV)/.done
	@mkdir -p $(LOGIC_DIR)
	$(PYTHON) -m model.search --build > $(LOGIC_DIR)/verilator.log 2>&1 || { tail -20 $(LOGIC_DIR)/verilator.log; exit 1; }

# shared object for d_cosim
cosim: $(LOGIC_DIR)/bohx2_cal_cosim.so

# vlnggen names its output after the first argument ending in .v and writes
# a bare .so for .sv sources, so the one shared object it made is renamed. It is
# moved into place, so that a running ngspice keeps the object it loaded.
$(LOGIC_DIR)/bohx2_cal_cosim.so: $(COSIM_RTL)
	rm -rf $(LOGIC_DIR)/cosim && mkdir -p $(LOGIC_DIR)/cosim
	cd $(LOGIC_DIR)/cosim && ngspice vlnggen -- --top-module bohx2_cal_cosim $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1
	objects=$$(find $(LOGIC_DIR)/cosim -maxdepth 1 -name '*.so'); \
	test "$$(echo "$$objects" | grep -c .)" = 1 || { tail -20 $(LOGIC_DIR)/cosim/vlnggen.log; exit 1; }; \
	cp "$$objects" $@.new && mv -f $@.new $@

# self-checking search bench and reset test
logic-bench: logic
	$(PYTHON) benches/logic.py

# unit tests of the measurement, the model and the search harness
logic-test: logic
	$(PYTHON) -m pytest -q tests/test_tones.py tests/test_model.py tests/test_logic_bench.py tests/logic
