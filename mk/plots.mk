.PHONY: plots

# DATASHEET PLOTS
# From the last run of the macro's configuration (make check); needs matplotlib. RUN names that run
# in the captions, for example make plots RUN="CI run of 1234abc".
RUN ?= the last local run
plots:
	$(PYTHON) doc/plots.py build/signoff/ardpairsram/spec doc "$(RUN)"
