CONFIG := signoff/darmedianvoter.toml
BENCHES := function dc step loop loop_bus held idd
PYTHON ?= python3

.PHONY: all results test unit signoff gmb mismatch crossings clean

all: results

# voter benches at tt on the schematic, and the table of results
results:
	-signoff sim $(CONFIG) $(BENCHES) --corner tt --schematic --out build/tt
	@test -s build/tt/spec/table.md || { echo "no table of results"; exit 1; }
	@if grep -q "not measured" build/tt/spec/table.md; then grep "not measured" build/tt/spec/table.md; exit 1; fi
	@cat build/tt/spec/table.md

# gmb/gm of an input device at tt
gmb:
	signoff sim $(CONFIG) gmb --corner tt --schematic --out build/gmb

# 30 mismatch samples at tt and slow_cold
mismatch:
	signoff sim $(CONFIG) mismatch --schematic --out build/mismatch

# function and dc at the crossings of the ranges, once and outside CI, written to doc/crossings.rst
crossings:
	-signoff sim signoff/crossings.toml function dc -j 6 --out build/crossings
	$(PYTHON) bench/crossings_table.py signoff/crossings.toml build/crossings/spec/values.csv doc/crossings.rst

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
