# MODEL RECORDS
# One model bench run at tt gives the parameters, and the records run the model with them.
MODEL_RECORDS_DIR := build/model_records
MODEL_RECORDS_RUN := $(MODEL_RECORDS_DIR)/spec/model/tt

.PHONY: model-records

model-records: rtl layout
	taskset -c 0-5 signoff sim signoff/baylof.toml model --corner tt --out $(MODEL_RECORDS_DIR)
	taskset -c 0-5 $(PYTHON) benches/model_records.py $(MODEL_RECORDS_RUN) 1.2 > $(MODEL_RECORDS_DIR)/records.txt \
		|| { cat $(MODEL_RECORDS_DIR)/records.txt; exit 1; }
	cat $(MODEL_RECORDS_DIR)/records.txt
