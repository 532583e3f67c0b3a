CELLS := pair_s pair_m pair_l mirror_s mirror_m mirror_l
LASSOTILE := target/release/lassotile

.PHONY: all generator test clean

# VIEWS OF EVERY CELL
all: generator
	@for cell in $(CELLS); do $(LASSOTILE) build $$cell || exit 1; done

generator:
	cargo build --release --locked

# UNIT TESTS, SIGN-OFF, FIGURES AGAINST A SECOND SOURCE
test: all
	cargo test --release --locked
	python3 -m pytest -q python/tests
	signoff run signoff/primitives.toml
	python3 python/compare_area.py pair_m
	python3 python/gate_width.py $(CELLS)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
