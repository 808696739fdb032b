# caddis-lna build, typical-corner run and tests
PYTHON ?= python3
BENCHES := sparam noise stability iip3 compression power startup powerdown gainstep esd testmode whole replica model logic flow
TYPICAL := vdd=1.2

.PHONY: all sizing typical calibrate calibrate-core crossings test pytest signoff clean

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

# MAIN JOB: every bench once at the typical corner, nominal supply, no mismatch,
# side by side in its own run folder
TYPICAL_JOBS ?= 8

typical: build/lna_ctrl.sp build/gds/lna_core.gds build/lna.osdi
	rm -rf build/typical
	$(MAKE) --no-print-directory -j$(TYPICAL_JOBS) $(BENCHES:%=build/typical/%.rc)
	$(PYTHON) scripts/typical_table.py $(BENCHES)

# A failed run must not stop its neighbours: its exit code is kept for the table
build/typical/%.rc:
	@mkdir -p build/typical
	signoff sim signoff/lna.toml $* --corner tt --samples 0 --at $(TYPICAL) \
	  --out build/typical/$* > build/typical/$*.log 2>&1; echo $$? > $@

# CALIBRATION: the test mode's one pair (G_tt, dV_tt) from the typical testmode run, with
# the windows of the testmode bench's post line in signoff/lna.toml, and the core current's
# nominal from the typical power run (calibrate-core alone remakes that one)
calibrate: build/lna_ctrl.sp build/gds/lna_core.gds
	$(PYTHON) scripts/calibrate.py testmode
	$(PYTHON) scripts/calibrate.py core

calibrate-core: build/lna_ctrl.sp build/gds/lna_core.gds
	$(PYTHON) scripts/calibrate.py core

# CROSSINGS: each block's shortest bench outside CI, recorded in doc/crossings.rst
CROSSINGS_JOBS ?= 2

crossings: build/lna_ctrl.sp build/gds/lna_core.gds
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS)

# TESTS: unit tests, then the whole sign-off run of both configurations
# The three run side by side once the files they share are built (about a minute less on a
# clean clone); any that fails fails the target
.PHONY: signoff-core signoff-top
test: build/lna_ctrl.sp build/gds/lna_core.gds build/lna.osdi
	$(MAKE) --no-print-directory -j3 pytest signoff-core signoff-top

pytest: build/lna_ctrl.sp build/lna.osdi
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: signoff-core signoff-top

signoff-core: build/lna_ctrl.sp build/gds/lna_core.gds build/lna.osdi
	signoff run signoff/lna_core.toml

signoff-top: build/lna_ctrl.sp build/gds/lna_core.gds build/lna.osdi
	signoff run signoff/lna.toml

clean:
	rm -rf build

# ROUTED CONTROL LOGIC: the stock OpenROAD flow in build/ctrl_flow, timing at slow and fast
CTRL_GDS := build/ctrl_flow/orfs/results/ihp-sg13g2/lna_ctrl/base/6_final.gds

.PHONY: flow
flow:
	SIGNOFF_DIR=build/ctrl_flow sh flow/run.sh

$(CTRL_GDS): rtl/lna_ctrl.sv $(wildcard flow/*) scripts/flow_report.py
	SIGNOFF_DIR=build/ctrl_flow sh flow/run.sh

doc/lna_ctrl_layout.png: $(CTRL_GDS) scripts/layout_png.py
	$${PYTHON_EXE:-$(PYTHON)} scripts/layout_png.py $(CTRL_GDS) $@

# BEHAVIOURAL MODEL
# The model bench compiles its own copy in each run folder; this one is for hand runs
all: build/lna.osdi

build/lna.osdi: model/lna.va
	@mkdir -p build
	openvaf model/lna.va -o $@

# MODEL RECORDS: the model at its typical defaults, CSVs and a short result in
# build/records (gain, S11 and NF against frequency, compression, two tones, detector)
.PHONY: model-records
model-records:
	$(PYTHON) scripts/model_records.py --out build/records
	echo "make model-records (model/lna.va at its typical defaults) at commit $$(git rev-parse --short HEAD)" > build/records/model_run.txt

# MODEL P1DB: input P1dB in both gain modes at the four locked corners from the model's
# power sweeps with each corner's fit, checked against transistor tone points at the same
# corners, with the transistors' own P1dB from those points (records/model_p1db*.csv,
# doc/plots/compression.png). Fits and points use the drawn core, extracted, as CI does;
# P1DB_CORE=--schematic runs both on the schematic core
.PHONY: model-p1db
P1DB_CORE ?=

model-p1db: build/lna_ctrl.sp build/gds/lna_core.gds
	$(PYTHON) scripts/model_p1db.py --jobs $(RECORDS_JOBS) $(P1DB_CORE)

# RF INPUT PROTECTION RECORDS: the maximum RF input of each state (high gain, low gain,
# power-down) at the four locked corners on the schematic core, the 2 kV HBM pulses with
# and without the secondary pair at tt, and the pairs' capacitance and loss as the model
# bench fits them at the four corners (records/esd_*.csv)
.PHONY: esd-records

esd-records: build/lna_ctrl.sp build/gds/lna_core.gds
	$(PYTHON) scripts/esd_records.py maxin --jobs $(RECORDS_JOBS)
	$(PYTHON) scripts/esd_records.py hbm
	$(PYTHON) scripts/esd_records.py pairs --jobs $(RECORDS_JOBS)

# RECORDS AND DATASHEET
# Transistor records outside CI (frequency sweep at the four corners, tone-level points
# at typical) and the model's, then the datasheet's plots. The datasheet's tables need a
# sign-off run: make datasheet SIGNOFF_RUN="words naming the run"
RECORDS_JOBS ?= 2
SIGNOFF_DIR ?= build/signoff/lna

.PHONY: records datasheet
records: build/lna_ctrl.sp build/gds/lna_core.gds model-records model-p1db esd-records
	$(PYTHON) scripts/records.py sweep --jobs $(RECORDS_JOBS)
	$(PYTHON) scripts/records.py levels tone --jobs $(RECORDS_JOBS)
	$(PYTHON) scripts/records.py levels twotone --jobs $(RECORDS_JOBS)
	$(PYTHON) scripts/records.py levels detector --jobs $(RECORDS_JOBS)

datasheet: build/gds/lna_core.gds
	$(PYTHON) scripts/datasheet_plots.py
	$(PYTHON) scripts/datasheet.py --signoff $(SIGNOFF_DIR) --run "$(SIGNOFF_RUN)"
