CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

include rtl/rtl.mk

.PHONY: all tables test signoff check calibrate margin

all: cosim layout

# sizing tables, a few minutes on two cores
tables:
	$(PYTHON) -m tables.devices --out build/tables
	$(PYTHON) -m tables.stage --out build/tables
	$(PYTHON) -m tables.plots --tables build/tables --out doc

test: cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test cosim-smoke

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	  $(PYTHON) -m ringclock.run_times build/signoff/$$(basename $$config .toml) || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff

# one calibration at the typical corner, whole circuit with the logic acting, without the mismatch samples
calibrate: all
	signoff sim signoff/ringclock.toml calibrate --corner tt --samples 0 -j 1 --out build/calibrate

# trim search and control sweep at every corner with 1 fF more on each ring node than the extracted core
MARGIN_WIRE_FF ?= 1
MARGIN_RUNS := $(foreach corner,tt ss_hot ss_cold ff_cold,margin-$(corner))

.PHONY: $(MARGIN_RUNS)
margin: $(MARGIN_RUNS)

$(MARGIN_RUNS): all
	@mkdir -p build/margin
	signoff sim signoff/ringclock.toml tune --corner $(@:margin-%=%) --at ring_wire_ff=$(MARGIN_WIRE_FF) -j 1 \
	  --out build/margin/$(@:margin-%=%) > build/margin/$(@:margin-%=%).log 2>&1 \
	  || { tail -5 build/margin/$(@:margin-%=%).log; exit 1; }
	@grep -E '^tune ' build/margin/$(@:margin-%=%).log

# rc_core drawn from its cell netlists, with a picture for the docs
PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/rc_core.gds
LAYOUT_PICTURE := doc/rc_core_layout.png

.PHONY: layout
layout:
	$(PYTHON_EXE) layout/rc_core.py $(LAYOUT_GDS) $(LAYOUT_PICTURE)

# crossings of the specification's ranges, run outside CI, each bench at each crossing in its own folder
CROSSINGS := ss_hv_cold ff_lv_hot ss_bcs_hot ff_wcs_cold ss_bcs_cold
CROSSING_ss_hv_cold := --corner ss_cold --at vdd=1.32 --at vdd33=3.6
CROSSING_ff_lv_hot := --corner ff_cold --at vdd=1.08 --at vdd33=3.0 --at temp=125
CROSSING_ss_bcs_hot := --corner ss_bcs_hot
CROSSING_ff_wcs_cold := --corner ff_wcs_cold
CROSSING_ss_bcs_cold := --corner ss_bcs_cold
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,calibrate tune startup core,crossing-$(crossing)-$(bench)))

.PHONY: crossings $(CROSSING_RUNS)
crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): all
	@mkdir -p build/crossings
	$(eval crossing := $(word 2,$(subst -, ,$@)))
	$(eval bench := $(word 3,$(subst -, ,$@)))
	signoff sim benches/crossings/$(if $(filter core,$(bench)),rc_core,ringclock).toml $(bench) \
	  $(CROSSING_$(crossing)) --samples 0 -j 1 --out build/crossings/$(crossing)-$(bench) \
	  > build/crossings/$(crossing)-$(bench).log 2>&1 || { tail -5 build/crossings/$(crossing)-$(bench).log; exit 1; }
	@tail -n +1 build/crossings/$(crossing)-$(bench).log | grep -E '^(calibrate|tune|startup|core) '

# model tables for the logic bench and the track bench: the set at each corner's own temperature from the model
# bench, then the sets at the other temperatures from the temperature bench, which runs the model on them
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_TABLES := $(foreach corner,$(MODEL_CORNERS),model-table-$(corner))

.PHONY: model-tables $(MODEL_TABLES)
model-tables: $(MODEL_TABLES)

# model_tables and model_temperature_tables miss whenever the committed table is stale, so what each run wrote is
# recorded whatever the verdict, and the runs' rows are printed to be read
$(MODEL_TABLES): all
	@mkdir -p build/model build/model_temperature model/tables
	$(eval corner := $(@:model-table-%=%))
	$(eval own := build/model/$(corner)/spec/model/$(corner)/ringclock_table.txt)
	$(eval sets := build/model_temperature/$(corner)/spec/model_temperature/$(corner)/temperature_sets.txt)
	rm -rf build/model/$(corner) build/model_temperature/$(corner)
	-signoff sim signoff/ringclock.toml model --corner $(corner) --samples 0 -j 1 --out build/model/$(corner) \
	  > build/model/$(corner).log 2>&1
	@grep -E '^(model|row) ' build/model/$(corner).log || tail -5 build/model/$(corner).log
	test -s $(own)
	{ echo "# recorded by make model-tables from the model bench at $(corner)"; cat $(own); } > model/tables/$(corner).txt
	-signoff sim signoff/ringclock.toml model_temperature --corner $(corner) --samples 0 -j 1 \
	  --out build/model_temperature/$(corner) > build/model_temperature/$(corner).log 2>&1
	@grep -E '^(model_temperature|row) ' build/model_temperature/$(corner).log || tail -5 build/model_temperature/$(corner).log
	test -s $(sets)
	$(PYTHON) -m ringclock.model_table merge $(own) $(sets) \
	  --note "recorded by make model-tables from the model bench and the temperature bench at $(corner)" \
	  > model/tables/$(corner).txt.new
	mv model/tables/$(corner).txt.new model/tables/$(corner).txt

# calibration through the model over the corners' tables and 16 mismatch samples' spread at tt
MODEL_SAMPLES ?= 16
MODEL_JOBS ?= 2

.PHONY: model-records
model-records: all
	@mkdir -p build/model_records
	signoff sim signoff/ringclock.toml model --corner tt --samples $(MODEL_SAMPLES) -j $(MODEL_JOBS) --out build/model_records/mismatch \
	  > build/model_records/mismatch.log 2>&1 || { tail -5 build/model_records/mismatch.log; exit 1; }
	$(PYTHON) model/records.py --corners $(MODEL_CORNERS:%=model/tables/%.txt) \
	  --nominal build/model_records/mismatch/spec/model/tt/ringclock_table.txt \
	  --samples build/model_records/mismatch/spec/model/tt_sample_*/ringclock_table.txt \
	  --run "the model bench's recorded corner tables and $(MODEL_SAMPLES) mismatch samples at tt (make model-records)" \
	  --out doc/data/model_records.csv

# the code held from 27 C through the model at each corner's table, at the points of the transistors' temperature
# record, into doc/data
.PHONY: record-temperature-model
record-temperature-model:
	$(PYTHON) model/temperature.py

# datasheet curves, from the clean-clone CI run of 6ced27a and the recorded temperature and track runs
CURVES_SPEC ?= build/ci_6ced27a/spec
CURVES_RUN ?= the clean-clone CI run of 6ced27a, extracted rc_core, schematic V-to-I, DAC, reference, rail and buffer
TEMPERATURE_RUN ?= the recorded temperature bench on the 1ce59e1 circuit, extracted rc_core, schematic V-to-I, DAC, reference, rail and buffer
TEMPERATURE_RECORDS := $(foreach corner,$(MODEL_CORNERS),record-temperature-$(corner))

.PHONY: curves curves-data record-temperature $(TEMPERATURE_RECORDS)

curves-data:
	PYTHONPATH=. $(PYTHON) doc/curves/extract.py spec $(CURVES_SPEC) --run "$(CURVES_RUN)"

# one corner a run (make -j 2 record-temperature)
record-temperature: $(TEMPERATURE_RECORDS)
	PYTHONPATH=. $(PYTHON) doc/curves/extract.py temperature \
	  $(TEMPERATURE_RECORDS:record-%=build/records/%) --run "$(TEMPERATURE_RUN)"

$(TEMPERATURE_RECORDS): all
	@mkdir -p build/records
	signoff sim benches/records/ringclock.toml temperature --corner $(@:record-temperature-%=%) --samples 0 -j 1 \
	  --out build/records/$(@:record-%=%) > build/records/$(@:record-%=%).log 2>&1 \
	  || { tail -5 build/records/$(@:record-%=%).log; exit 1; }
	@grep -E '^temperature ' build/records/$(@:record-%=%).log

# power by block and by domain at the calibrated code, a recorded run at tt
.PHONY: record-power
record-power: all
	@mkdir -p build/records
	rm -rf build/records/power
	signoff sim benches/records/ringclock.toml power --corner tt --samples 0 -j 1 --out build/records/power \
	  > build/records/power.log 2>&1 || { tail -5 build/records/power.log; exit 1; }
	@grep -E '^power ' build/records/power.log

# track mode over the die ramp through the model at each corner's table, the data of the datasheet's track curve
TRACK_RUN ?= the track bench through the real-number model on the committed model tables
TRACK_RECORDS := $(foreach corner,$(MODEL_CORNERS),record-track-$(corner))

.PHONY: record-track $(TRACK_RECORDS)

record-track: $(TRACK_RECORDS)
	PYTHONPATH=. $(PYTHON) doc/curves/extract.py track $(TRACK_RECORDS:record-%=build/records/%) --run "$(TRACK_RUN)"

$(TRACK_RECORDS):
	@mkdir -p build/records
	rm -rf build/records/$(@:record-%=%)
	signoff sim signoff/ringclock.toml track --corner $(@:record-track-%=%) --samples 0 -j 1 \
	  --out build/records/$(@:record-%=%) > build/records/$(@:record-%=%).log 2>&1 \
	  || { tail -5 build/records/$(@:record-%=%).log; exit 1; }
	@grep -E '^track ' build/records/$(@:record-%=%).log

curves:
	$(PYTHON) doc/curves/plot.py

# track mode on transistors at a 40-cycle interval, and the DAC's steps across code 32 with the clock running,
# recorded runs outside CI
DAC_STEP_CORNER ?= ss_cold

.PHONY: track-cosim dac-step

track-cosim: cosim-track layout
	@mkdir -p build/track
	rm -rf build/track/tt
	signoff sim signoff/ringclock.toml track_cosim --corner tt --samples 0 -j 1 --out build/track/tt \
	  > build/track/tt.log 2>&1 || { tail -5 build/track/tt.log; exit 1; }
	@cat build/track/tt/spec/track_cosim/tt/post.log

dac-step: layout
	@mkdir -p build/dac_step
	rm -rf build/dac_step/$(DAC_STEP_CORNER)
	signoff sim signoff/ringclock.toml dac_settle --corner $(DAC_STEP_CORNER) --samples 0 -j 1 \
	  --out build/dac_step/$(DAC_STEP_CORNER) > build/dac_step/$(DAC_STEP_CORNER).log 2>&1 \
	  || { tail -5 build/dac_step/$(DAC_STEP_CORNER).log; exit 1; }
	@cat build/dac_step/$(DAC_STEP_CORNER)/spec/dac_settle/$(DAC_STEP_CORNER)/post.log

# the supply orders with vdd first on a 10 us vdd33 ramp added, whose ring runs through the ramp, a recorded run
SEQUENCE_SLOW := $(foreach corner,$(MODEL_CORNERS),sequence-slow-$(corner))

.PHONY: sequence-slow $(SEQUENCE_SLOW)
sequence-slow: $(SEQUENCE_SLOW)

$(SEQUENCE_SLOW): all
	@mkdir -p build/records
	rm -rf build/records/$(@:sequence-slow-%=sequence_slow_%)
	signoff sim benches/records/ringclock.toml sequence_slow --corner $(@:sequence-slow-%=%) --samples 0 -j 1 \
	  --out build/records/$(@:sequence-slow-%=sequence_slow_%) > build/records/$(@:sequence-slow-%=sequence_slow_%).log 2>&1 \
	  || { tail -5 build/records/$(@:sequence-slow-%=sequence_slow_%).log; exit 1; }
	@grep -E '^sequence_slow ' build/records/$(@:sequence-slow-%=sequence_slow_%).log
