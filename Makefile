# caddis-lna build, typical-corner run and tests
PYTHON ?= python3
BENCHES := sparam noise stability iip3 power startup testmode whole
TYPICAL := vdd=1.2

.PHONY: all sizing typical calibrate test pytest signoff clean

all: build/lna_ctrl.sp build/gds/lna_core.gds sizing

# LOGIC
build/lna_ctrl.sp: rtl/lna_ctrl.sv scripts/synth_ctrl.tcl scripts/synth_ctrl.sh
	sh scripts/synth_ctrl.sh

# LAYOUT
build/gds/lna_core.gds: layout/lna_core.py
	$${PYTHON_EXE:-$(PYTHON)} layout/lna_core.py $@

doc/lna_core_layout.png: build/gds/lna_core.gds scripts/layout_png.py
	$${PYTHON_EXE:-$(PYTHON)} scripts/layout_png.py build/gds/lna_core.gds $@

# SIZING
build/device_table.csv: scripts/device_sweep.py scripts/device_sweep.sp
	$(PYTHON) scripts/device_sweep.py $@

sizing: build/device_table.csv
	$(PYTHON) scripts/lna_size.py build/device_table.csv

# MAIN JOB: every bench once at the typical corner, nominal supply, no mismatch
typical: build/lna_ctrl.sp
	@for bench in $(BENCHES); do \
	  signoff sim signoff/lna.toml $$bench --corner tt --samples 0 --at $(TYPICAL) \
	    > build/typical.$$bench.log 2>&1 || { cat build/typical.$$bench.log; exit 1; }; \
	done
	$(PYTHON) scripts/typical_table.py $(BENCHES)

# TEST-MODE CALIBRATION: the one pair (G_tt, dV_tt), from the typical testmode run
calibrate: build/lna_ctrl.sp
	signoff sim signoff/lna.toml testmode --corner tt --samples 0 --at $(TYPICAL) || true
	$(PYTHON) scripts/post.py testmode --dir build/signoff/lna.sim.testmode/spec/testmode/tt_temp_27_vdd_1.2 \
	  --off 0.60e-6 0.65e-6 --on 0.85e-6 0.90e-6 --tone 0.85e-6 0.90e-6 --emf-amplitude 0.02 \
	  --write-cal design/testmode_cal.json

# TESTS: unit tests, then the whole sign-off run
test: pytest signoff

pytest: build/lna_ctrl.sp
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: build/lna_ctrl.sp build/gds/lna_core.gds
	signoff run signoff/lna.toml

clean:
	rm -rf build
