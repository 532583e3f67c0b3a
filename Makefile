CELLS := pair_s pair_m pair_l mirror_s mirror_m mirror_l pair_pmos_m mirror_pmos_m mirror_long pair_long_pmos
BLOCKS := slicer comparator
LASSOTILE := target/release/lassotile

.PHONY: all generator test facts facts-check size clean

# VIEWS OF EVERY CELL
all: generator
	@for cell in $(CELLS) $(BLOCKS); do $(LASSOTILE) build $$cell || exit 1; done

generator:
	cargo build --release --locked

# UNIT TESTS, SIGN-OFF, COMPARATOR STUDY, FIGURES AGAINST A SECOND SOURCE
PULSES_HAND_RUN := build/signoff/slicer/spec/pulses/tt_freq_200_level_0.4_shape_0/run.log

test: all
	cargo test --release --locked
	python3 -m pytest -q python/tests
	python3 python/stimulus.py --check
	$(MAKE) --no-print-directory facts-check
	signoff run signoff/primitives.toml
	signoff run signoff/slicer.toml
	python3 python/pulses.py hand $(PULSES_HAND_RUN) --level 0.4 --shape 0
	python3 python/comparator_study.py hand
	python3 python/comparator_study.py headroom
	python3 python/comparator_study.py corners --jobs 2
	python3 python/comparator_study.py floor --jobs 2
	python3 python/compare_area.py pair_m
	python3 python/compare_area.py mirror_long
	python3 python/gate_width.py $(CELLS)
	@echo "signoff/pending:"
	@cat signoff/pending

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
