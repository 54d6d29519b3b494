FLOW_RUN_DIR := build/flow
RESET_RUN_DIR := build/reset

.PHONY: flow reset-test

# TRIM SEARCH THROUGH THE STOCK FLOW
# The stock flow skips steps whose results look newer, so every run starts empty.
flow:
	rm -rf $(FLOW_RUN_DIR)
	$(PYTHON) bench/flow_bench.py $(FLOW_RUN_DIR)

# RESET TEST IN ICARUS
reset-test:
	rm -rf $(RESET_RUN_DIR)
	$(PYTHON) bench/reset_test.py $(RESET_RUN_DIR)
