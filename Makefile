# majnull

SIGNOFF_CONFIG := signoff/majnull.toml
CORE_CONFIG := signoff/majnull_core.toml
COSIM := build/cosim/majnull_cosim.so
RUN_FOLDER := build/run

.PHONY: all cosim layout stimulus run crossed test pytest signoff clean

all: cosim layout

# Build the co-simulated controller for ngspice
# vlnggen exits 0 even when Verilator fails, so the library itself is checked.
$(COSIM): rtl/majnull_cosim.v rtl/majnull_ctrl.sv
	@mkdir -p $(dir $@)
	@rm -f $@
	cd $(dir $@) && ngspice vlnggen $(CURDIR)/rtl/majnull_cosim.v $(CURDIR)/rtl/majnull_ctrl.sv > vlnggen.log 2>&1
	@test -f $@ || { cat $(dir $@)vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

cosim: $(COSIM)

# Draw the core (LNA and first 6 dB stage) from the kit's device generators
# Magic writes no EXTBlock over rppd, so the GDS gets it afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/core.gds

$(CORE_GDS): layout/core.tcl layout/extblock.py
	@rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	LAYOUT_DIR=$(dir $@) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > $(dir $@)magic.log 2>&1
	@test -f $@ || { cat $(dir $@)magic.log; echo "Magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

layout: $(CORE_GDS)

# Picture of the core for the documentation
doc/core_layout.png: $(CORE_GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $(CORE_GDS) $@

# Regenerate the receive benches' photocurrent
stimulus:
	python3 -m meas.stimulus benches/stimulus

# Calibrate and receive at the typical corner
run: cosim layout
	signoff sim $(SIGNOFF_CONFIG) calibrate receive --corner tt --out $(RUN_FOLDER)
	python3 -m meas.plot_calibration $(RUN_FOLDER)/spec/calibrate/tt_sample_1/calibrate.txt build/calibration.png

# Run each block's shortest bench at the crossed corners, outside CI
# Mismatch is left out: the rows that have samples run on the nominal devices. The results go to
# build/crossed/spec/table.md and are kept in doc/crossed_corners.rst.
CROSSED_CONFIG := benches/crossed.toml
CROSSED_BENCHES := steps noise bandwidth bias stability startup follower slicer calibrate
CROSSED_CORNERS := slow_cold_high,slow_hot_low,fast_hot_low,fast_cold_high,slow_passives_fast,fast_passives_slow,logic_low,logic_high
CROSSED_CORES ?= 4

crossed: cosim layout
	signoff sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
		-j $(CROSSED_CORES) --out build/crossed

pytest:
	python3 -m pytest -v tests

# Judge every configuration, the short core first, then fail on any verdict but PASS or OPEN
signoff: cosim layout
	@mkdir -p build
	signoff run $(CORE_CONFIG) 2>&1 | tee build/signoff_core.log
	signoff run $(SIGNOFF_CONFIG) 2>&1 | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@echo "--- verdicts"
	@tail -n 1 build/signoff_core.log build/signoff.log
	@tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: cosim layout pytest signoff

clean:
	rm -rf build
