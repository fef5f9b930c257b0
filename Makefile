SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := mcml_buf_1 mcml_bias_1
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/axp_site.lef

.PHONY: all gds views limits sizing sweep point point-table servo-table extract test clean

all: gds extract

gds: $(GDS) $(LEF)

build/gds/%.gds build/lef/%.lef: layout/%.tcl layout/template.tcl layout/rhigh_layers.py spec/mcml.tcl char/spec.tcl
	@mkdir -p build/gds build/lef build/mag
	MCML_CELL=$* $(MAGIC) layout/run.tcl > build/$*.magic.log 2>&1 || (cat build/$*.magic.log; exit 1)
	$(PYTHON_EXE) layout/rhigh_layers.py build/gds/$*.gds

build/gds/mcml_buf_1.gds build/lef/mcml_buf_1.lef: layout/mcml_buf_1.sizes

build/lef/axp_site.lef: layout/site.tcl spec/mcml.tcl char/spec.tcl
	@mkdir -p build/lef
	tclsh layout/site.tcl $@

extract: $(GDS)
	signoff extract signoff/mcml.toml $(CELLS)

# committed views, refreshed by hand after a change to a layout or the spec
views: gds
	cp build/lef/*.lef lef/

limits:
	tclsh char/limits.tcl spec/mcml.tcl signoff/mcml.limits.toml

# generated tables of the sizing document, refreshed by hand like the views
sizing:
	tclsh char/sizing.tcl spec/mcml.tcl --table doc/sizing_table.rst

sweep:
	tclsh bench/sweep.tcl all "0.45 0.66" "0.3 0.5 0.7 0.8 0.9 1.0 1.1 1.2 1.4 2.0"

# design-point study, and its table again from the results it left in build/point
point:
	tclsh bench/point.tcl all 4

point-table:
	tclsh bench/point.tcl table

# servoed figures of the last signoff run, for the design document
servo-table:
	tclsh char/table.tcl build/signoff/mcml/spec/values.csv doc/servo_table.rst \
		vbn_zero "VBN V" replica_swing_zero "replica V" replica_offset "replica offset %" swing "buffer swing V" \
		tail_current "tail uA" pair_margin "pair margin mV" tail_margin "tail margin mV" \
		bias_current_zero "generator uA" clamp_headroom "clamp above VBN mV" fold_margin "fold above clamp mV"

test: all
	@mkdir -p build
	tclsh tests/all.tcl | tee build/tests.txt
	signoff run signoff/mcml.toml
	@echo "signoff/pending:"
	@cat signoff/pending
	@tail -n 1 build/tests.txt

clean:
	rm -rf build
