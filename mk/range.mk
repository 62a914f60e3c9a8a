# OUTPUT RANGE RECORDS
# One range trim bench run at tt leaves the header and cell netlist, and the records run in its
# folder. HOME points at the run's spice folder so that ngspice finds the kit's compact models.
RANGE_RECORDS_DIR := build/range_records
RANGE_RECORDS_RUN := $(RANGE_RECORDS_DIR)/spec/range_trim/tt_vout_0.4

.PHONY: range-records

range-records: layout
	signoff sim signoff/baylof.toml range_trim --corner tt --at vout=0.4 --out $(RANGE_RECORDS_DIR)
	HOME=$(abspath $(RANGE_RECORDS_DIR)/spice) $(PYTHON) benches/range_records.py $(RANGE_RECORDS_RUN) doc/range_records.csv tt 27 \
		> $(RANGE_RECORDS_DIR)/records.txt || { cat $(RANGE_RECORDS_DIR)/records.txt; exit 1; }
	tail -n 5 $(RANGE_RECORDS_DIR)/records.txt
