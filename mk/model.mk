# MODEL RECORDS
# One model bench run at tt gives the parameters, and the records run the model with them.
# The transistor run of the stopped clock finds the kit's compact models through the .spiceinit
# that signoff leaves in the run's spice folder, so HOME points there.
MODEL_RECORDS_DIR := build/model_records
MODEL_RECORDS_RUN := $(MODEL_RECORDS_DIR)/spec/model/tt

.PHONY: model-records

model-records: rtl layout
	signoff sim signoff/baylof.toml model --corner tt --out $(MODEL_RECORDS_DIR)
	HOME=$(abspath $(MODEL_RECORDS_DIR)/spice) $(PYTHON) benches/model_records.py $(MODEL_RECORDS_RUN) 1.2 > $(MODEL_RECORDS_DIR)/records.txt \
		|| { cat $(MODEL_RECORDS_DIR)/records.txt; exit 1; }
	cat $(MODEL_RECORDS_DIR)/records.txt
