.PHONY: crossings

# CROSSING CORNERS
# Outside CI. The powerup bench is macro-level, so the run count is capped as in check.
crossings: all
	signoff run crossings/crossings.toml -j $(SIGNOFF_JOBS)
