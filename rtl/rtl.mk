RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/midca_seq.sv
RTL_BENCHES := midca_seq_tb midca_seq_reset_tb midca_seq_model_tb
IVERILOG    := iverilog -g2012 -Wall -Wno-timescale -I rtl/tb
MODEL_SOURCES := rtl/tb/midca_model_tb.sv rtl/midca_model.sv rtl/midca_core_model.sv $(RTL_SOURCES)

# parameter sets of the core model, one run of midca_seq_model_tb each
SEQ_MODEL_CASES := tests/cases/seq_model_ideal.params tests/cases/seq_model_comparators.params \
                   tests/cases/seq_model_stage.params

.PHONY: rtl rtl-test model seq-bench

rtl: $(RTL_BUILD)/midca_seq_cosim.vvp model

# The model's long runs (a 36,864-conversion ramp) take Verilator, which
# runs them about 80 times faster than Icarus.
model: $(RTL_BUILD)/model/Vmidca_model_tb

$(RTL_BUILD)/model/Vmidca_model_tb: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing -O2 -Wall -Wno-fatal -Wno-UNUSEDSIGNAL -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-PROCASSINIT \
	  --top-module midca_model_tb -Mdir $(@D) -j 4 $(MODEL_SOURCES) > $(@D)/verilator.log 2>&1 \
	  || { tail -20 $(@D)/verilator.log; exit 1; }

# d_cosim lowercases its arguments, so every path here stays lowercase.
$(RTL_BUILD)/midca_seq_cosim.vvp: rtl/midca_seq_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -s midca_seq_cosim -o $@ $^

$(RTL_BUILD)/%_tb.vvp: rtl/tb/%_tb.sv rtl/tb/check.svh $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -s $*_tb -o $@ $(filter-out %.svh,$^)

$(RTL_BUILD)/midca_seq_model_tb.vvp: rtl/midca_model.sv rtl/midca_core_model.sv

# A run is a bench, or the model bench and a parameter set as BENCH:FILE. It
# passes only if vvp exits cleanly and its last count shows no failure.
RTL_RUNS := $(filter-out midca_seq_model_tb,$(RTL_BENCHES)) $(SEQ_MODEL_CASES:%=midca_seq_model_tb:%)

rtl-test: $(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp)
	@status=0; \
	for run in $(RTL_RUNS); do \
	  bench=$${run%%:*}; params=$${run#$$bench}; params=$${params#:}; \
	  log=$(RTL_BUILD)/$$bench$${params:+_$$(basename $$params .params)}.log; \
	  timeout 600 vvp -n $(RTL_BUILD)/$$bench.vvp $${params:++noiseless +params=$$params} > $$log 2>&1; \
	  code=$$?; \
	  tail -n 3 $$log; \
	  last=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $$log | tail -n 1); \
	  if [ $$code -ne 0 ] || ! echo "$$last" | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'; then \
	    echo "$$run: FAILED"; status=1; \
	  else \
	    echo "$$run: passed"; \
	  fi; \
	done; \
	exit $$status

# signoff's seq bench
seq-bench: $(RTL_BUILD)/midca_seq_reset_tb.vvp $(RTL_BUILD)/midca_seq_model_tb.vvp
	python3 scripts/seq_bench.py $(SEQ_MODEL_CASES)
