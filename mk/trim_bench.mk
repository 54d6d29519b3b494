VERILATOR ?= verilator
TRIM_BENCH_DIR := build/trim_bench

.PHONY: trim-bench

# TRIM SEARCH AROUND THE READ MODEL
# The runner exits 0 with missed cases counted in its failures line, so that line is checked here.
trim-bench:
	rm -rf $(TRIM_BENCH_DIR)
	@mkdir -p $(TRIM_BENCH_DIR)
	SIGNOFF_DIR=$(TRIM_BENCH_DIR) VERILATOR=$(VERILATOR) $(PYTHON) bench/trim_bench.py \
		> $(TRIM_BENCH_DIR)/run.log; status=$$?; cat $(TRIM_BENCH_DIR)/run.log; exit $$status
	@grep -qx 'failures = 0' $(TRIM_BENCH_DIR)/run.log || { echo "trim bench: cases missed"; exit 1; }
