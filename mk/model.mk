# MODEL RECORDS
# One model bench run at tt gives the parameters, and the records run the model with them.
# The transistor run of the stopped clock finds the kit's compact models through the .spiceinit
# that signoff leaves in the run's spice folder, so HOME points there. The model's settle time is
# then held against the settle bench's on a 10 us ramp at each corner of MODEL_CORNERS; those
# runs go side by side under make -j. signoff sim also judges rows held at tt alone at the other
# corners, so its exit status is not taken, and model_settle.py fails if a figure is missing.
MODEL_RECORDS_DIR := build/model_records
MODEL_RECORDS_RUN := $(MODEL_RECORDS_DIR)/model_tt/spec/model/tt
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_SETTLE_RUNS := $(foreach corner,$(MODEL_CORNERS),$(MODEL_RECORDS_DIR)/model_$(corner).log $(MODEL_RECORDS_DIR)/settle_$(corner).log)

.PHONY: model-records

model-records: $(MODEL_SETTLE_RUNS)
	HOME=$(abspath $(MODEL_RECORDS_DIR)/model_tt/spice) $(PYTHON) benches/model_records.py $(MODEL_RECORDS_RUN) 1.2 > $(MODEL_RECORDS_DIR)/records.txt \
		|| { cat $(MODEL_RECORDS_DIR)/records.txt; exit 1; }
	$(PYTHON) benches/model_settle.py $(MODEL_RECORDS_DIR) $(MODEL_CORNERS) >> $(MODEL_RECORDS_DIR)/records.txt \
		|| { cat $(MODEL_RECORDS_DIR)/records.txt; exit 1; }
	cat $(MODEL_RECORDS_DIR)/records.txt

$(MODEL_RECORDS_DIR)/model_%.log: rtl layout
	mkdir -p $(MODEL_RECORDS_DIR)
	-signoff sim signoff/baylof.toml model --corner $* --out $(MODEL_RECORDS_DIR)/model_$* > $@.tmp 2>&1
	mv $@.tmp $@

$(MODEL_RECORDS_DIR)/settle_%.log: rtl layout
	mkdir -p $(MODEL_RECORDS_DIR)
	-signoff sim signoff/baylof.toml settle --corner $* --at ramp=10u --out $(MODEL_RECORDS_DIR)/settle_$* > $@.tmp 2>&1
	mv $@.tmp $@
