# RECORDS
# Design runs on the extracted segment. Each report writes its own section of doc/records.rst,
# failed runs included, and fails its target when a run failed.
RECORDS := doc/records.rst
REVERSE_RUN ?= build/signoff/rtwo/spec/reverse
SWEEP_CODES := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
NOISE_SEEDS := 1 2 3 4 5 6 7 8
MISMATCH_DRAWS := 0 1 2 3 4

.PHONY: sweep startup-seeds startup-mismatch reverse-record

# The model bench is listed first because it is the longest run of each corner.
sweep: cells layout
	rm -rf build/records/sweep
	@mkdir -p build/records/sweep
	{ for corner in tt slow fast; do echo "$$corner model"; done; \
	  for corner in tt slow fast; do for code in $(SWEEP_CODES); do echo "$$corner $$code"; done; done; } | \
	xargs -P $(JOBS) -n 2 sh -c 'out=build/records/sweep/$$0/$$1; \
		case $$1 in model) bench=model;; *) bench="code --at code=$$1";; esac; \
		$(PYTHON) -m rtwo.records job $$out.log -- signoff sim records/sweep.toml $$bench --corner $$0 -j 1 --out $$out' || true
	$(PYTHON) -m rtwo.records sweep build/records/sweep $(RECORDS) "make sweep JOBS=$(JOBS)"

startup-seeds: cells layout
	rm -rf build/records/startup-seeds
	@mkdir -p build/records/startup-seeds
	for seed in $(NOISE_SEEDS); do echo $$seed; done | xargs -P $(JOBS) -n 1 sh -c \
		'$(PYTHON) -m rtwo.records job build/records/startup-seeds/seed$$0.log -- signoff sim records/startup.toml seeds --corner slow --at noise_seed=$$0 -j 1 --out build/records/startup-seeds/seed$$0' || true
	$(PYTHON) -m rtwo.records startup-seeds build/records/startup-seeds $(RECORDS) "make startup-seeds JOBS=$(JOBS)"

# The ten samples are five draws of two (signoff draws at least two), so that they spread over
# JOBS like the runs of the other targets. Draw N holds the samples of seeds 10000 N + 1 and + 2.
startup-mismatch: cells layout
	rm -rf build/records/startup-mismatch
	@mkdir -p build/records/startup-mismatch
	for draw in $(MISMATCH_DRAWS); do echo $$draw; done | xargs -P $(JOBS) -n 1 sh -c \
		'$(PYTHON) -m rtwo.records job build/records/startup-mismatch/draw$$0.log -- signoff sim records/startup.toml mismatch --corner slow --samples 2 --seed $$0 -j 1 --out build/records/startup-mismatch/draw$$0' || true
	$(PYTHON) -m rtwo.records startup-mismatch build/records/startup-mismatch $(RECORDS) "make startup-mismatch JOBS=$(JOBS)"

reverse-record:
	$(PYTHON) -m rtwo.records reverse $(REVERSE_RUN) $(RECORDS) "make reverse-record REVERSE_RUN=$(REVERSE_RUN)"
