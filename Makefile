PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tdc.toml
TIN ?= 3.6n

.PHONY: all build layout convert model converge iref offset-corners pytest signoff test lock pending crossed clean

all: build

build: benches/common/edges_stimulus.spice benches/common/inputs_stimulus.spice benches/common/overload_stimulus.spice layout

# the drawn CCO pair, written to build/layout/cco_pair.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/cco_pair.gds

build/layout/cco_pair.gds: layout/cco_pair.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cco_pair.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep -q '^cco_pair:' build/layout.log || (tail -20 build/layout.log; exit 1)

benches/common/edges_stimulus.spice benches/common/inputs_stimulus.spice benches/common/overload_stimulus.spice &: benches/edges_stimulus.py tdc/edges.py tdc/stimulus.py
	$(PYTHON) benches/edges_stimulus.py

# whole converter and the loop model at typical on one DC input, figures printed and
# no row judged
convert: build
	$(SIGNOFF) sim dev/convert.toml convert --corner tt --at tin=$(TIN) --out build/convert
	@echo "convert: tt, tin = $(TIN), figures only; no row was judged (make test judges them)"

# the model bench at typical, nominal, with its rows
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 2 -j 3 --out build/model

# block benches at the crossed corners, outside CI; results in build/crossed/
CROSSED_BENCHES := bias_units cco_tune sro_tune pfd_edges quant_pattern quant_sro control_slip input_range
CROSSED_CORNERS := ss_cold_low,ff_hot_low,ss_hot_high,ff_rc_high,ss_rc_low
crossed: build
	$(SIGNOFF) sim dev/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --out build/crossed

# convert at IREF 9 and 11 uA, ss_cold and ff_hot, +-7.2 ns, outside CI; results in
# build/iref/spec/table.md
IREF_CORNERS := ss_cold_iref_low,ss_cold_iref_high,ff_hot_iref_low,ff_hot_iref_high
iref: build
	$(SIGNOFF) sim dev/iref.toml convert --corner $(IREF_CORNERS) --at tin=-7.2n,7.2n --out build/iref

# the offset agreement at ss_cold, tin = 0, at the CI's settings and the first
# reference, outside CI
offset-corners: build
	$(SIGNOFF) sim dev/converge.toml convert --corner ss_cold --at tin=0 --out build/offset_corners/ci
	$(SIGNOFF) sim dev/converge.toml convert_ref1 --corner ss_cold --at tin=0 --out build/offset_corners/ref1

# convert at the CI's settings and at tighter references, outside CI; table in
# build/converge/table.md
converge: build
	$(PYTHON) dev/converge.py run --signoff $(SIGNOFF)

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first fails
signoff: build
	$(SIGNOFF) run signoff/cco_pair.toml; block=$$?; $(SIGNOFF) run $(CONFIG) && exit $$block

test: pytest signoff

lock:
	$(SIGNOFF) lock

pending:
	@cat signoff/pending

clean:
	rm -rf build
