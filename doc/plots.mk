# DATASHEET PLOTS
# Every plot names the run that made it, so LABEL has no default: make datasheet-plots
# LABEL="CI run of 1a2b3c4". The label reaches the script through the environment, which keeps
# quotes in it intact.
RUN ?= build/signoff/savtx
MODEL_RUN ?= $(RUN)/spec/model/tt_sample_1
LABEL ?=

.PHONY: datasheet-plots
datasheet-plots: export LABEL := $(LABEL)
datasheet-plots:
	test -n "$${LABEL// }" || { echo "datasheet-plots: set LABEL to name the run"; exit 1; }
	tclsh doc/plots.tcl -model $(MODEL_RUN) -scratch build/plots $(RUN) "$$LABEL"
