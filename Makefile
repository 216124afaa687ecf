CONFIG := signoff/darmedianvoter.toml
BLOCKS := bias rank_lta rank_wta
BENCHES := function dc step loop loop_bus held idd model prodtest logic flow
MODEL := build/model/rank_cell.osdi
PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

.PHONY: all layout model results test unit signoff gmb mismatch crossings decoder clean

all: results

# drawn blocks, each script writing its GDS under build/layout and its picture under doc
layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/draw.py layout/png.py
	$(KLAYOUT) $<

# Verilog-A rank-cell model, compiled by OpenVAF
model: $(MODEL)

build/model/%.osdi: model/%.va
	@command -v openvaf >/dev/null || { echo "openvaf is not installed, and the rank-cell model needs it"; exit 1; }
	mkdir -p $(@D)
	openvaf $< -o $@

# voter benches at tt with the drawn blocks extracted, and the table of results
results: layout model
	-signoff sim $(CONFIG) $(BENCHES) --corner tt --out build/tt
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
crossings: layout
	-signoff sim signoff/crossings.toml function dc rank_lta_loop rank_wta_loop bias_unit -j 6 --out build/crossings
	$(PYTHON) bench/crossings_table.py signoff/crossings.toml build/crossings/spec/values.csv doc/crossings.rst

# routed decoder through the stock flow in build/flow, written out as its SPICE netlist
decoder:
	$(PYTHON) flow/run.py build/flow
	$(PYTHON) flow/write_spice.py build/flow netlist/tm_decoder.sp

test: unit signoff

unit: model
	$(PYTHON) -m unittest discover -s tests -v

# each drawn block's own configuration, then the voter's, whose verdict is the last line
signoff: layout model
	status=0; for config in $(BLOCKS:%=signoff/%.toml) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
