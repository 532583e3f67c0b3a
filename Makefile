CELLS := pair_s pair_m pair_l mirror_s mirror_m mirror_l pair_pmos_m mirror_pmos_m mirror_long pair_long_pmos
BLOCKS := slicer comparator
LASSOTILE := target/release/lassotile

.PHONY: all generator test pulses-ss-cold pulses-ff-hot pulses-crossings facts facts-check size clean

# VIEWS OF EVERY CELL
all: generator
	@for cell in $(CELLS) $(BLOCKS); do $(LASSOTILE) build $$cell || exit 1; done

generator:
	cargo build --release --locked

# UNIT TESTS, SIGN-OFF, COMPARATOR STUDY, FIGURES AGAINST A SECOND SOURCE
# The pulses bench's hand check reads the sign-off run and a free run at the same point.
HAND_POINT := --corner tt --samples 0 --at freq=200 --at level=0.4 --at shape=0
PULSES_HAND_RUN := build/signoff/slicer/spec/pulses/tt_freq_200_level_0.4_shape_0/run.log
FREE_RUN := build/free_run/spec/free_run/tt_freq_200.0_level_0.4_shape_0.0/run.log

test: all
	cargo test --release --locked
	python3 -m pytest -q python/tests
	python3 python/stimulus.py --check
	$(MAKE) --no-print-directory facts-check
	signoff run signoff/primitives.toml
	signoff run signoff/slicer.toml
	signoff sim signoff/slicer.toml free_run $(HAND_POINT) -j 1 --out build/free_run
	python3 python/pulses.py hand $(PULSES_HAND_RUN) $(FREE_RUN) --level 0.4 --shape 0
	python3 python/comparator_study.py hand
	python3 python/comparator_study.py headroom
	python3 python/comparator_study.py corners --jobs 2
	python3 python/comparator_study.py floor --jobs 2
	python3 python/compare_area.py pair_m
	python3 python/compare_area.py mirror_long
	python3 python/gate_width.py $(CELLS)
	@echo "signoff/pending:"
	@cat signoff/pending

# PULSES UNDER MISMATCH, OUTSIDE CI
# Two listed misses over CI's 40 seeds, run outside CI. The 10 kHz sine at 0.8 V
# at ss_cold loses cycles (R43), and the 10 kHz sawtooth at 0.8 V at ff_hot switches slowly
# (R49). signoff sim fails when a row misses, so make goes on to print the misses.
PULSES_SS_COLD := --corner ss_cold --samples 40 --at freq=10000 --at level=0.8 --at shape=0
PULSES_FF_HOT := --corner ff_hot --samples 40 --at freq=10000 --at level=0.8 --at shape=2
COUNT_ROWS := pulse_count_mismatch pulse_count_python_mismatch

pulses-ss-cold: all
	-signoff sim signoff/slicer.toml pulses $(PULSES_SS_COLD) --out build/pulses_ss_cold
	python3 python/pulses.py misses build/pulses_ss_cold/spec/values.csv $(COUNT_ROWS)

pulses-ff-hot: all
	-signoff sim signoff/slicer.toml pulses $(PULSES_FF_HOT) --out build/pulses_ff_hot
	python3 python/pulses.py misses build/pulses_ff_hot/spec/values.csv $(COUNT_ROWS)
	python3 python/pulses.py switching build/pulses_ff_hot/spec/pulses

# COUNT AT EVERY CROSSING, OUTSIDE CI
# The 1 kHz sine at both levels, with each corner's transistors and passives at every temperature
# and supply of the specification's ranges.
CROSSINGS := --corner tt,ss_cold,ff_hot --samples 0 --at freq=1000 --at level=0.4,0.8 --at shape=0 \
	--at temp=-40,27,85 --at vdd=1.08,1.2,1.32

pulses-crossings: all
	-signoff sim signoff/slicer.toml pulses $(CROSSINGS) --out build/pulses_crossings
	python3 python/pulses.py misses build/pulses_crossings/spec/values.csv pulse_count pulse_count_python

# PROCESS FACTS FROM THE KIT'S MODELS
facts:
	python3 benches/devices/facts.py

facts-check:
	python3 benches/devices/facts.py --output build/facts
	@status=0; \
	for committed in doc/process_facts.md benches/devices/process_facts.toml; do \
		cmp -s build/facts/$$(basename $$committed) $$committed || \
			{ echo "$$committed differs from a fresh run in build/facts; run make facts"; status=1; }; \
	done; \
	exit $$status

# SLICER SIZING, REFUSED WHILE A RULE IS BROKEN
size: generator
	$(LASSOTILE) size slicer --candidate tracking_replica

clean:
	rm -rf build
