# comparator bank layout from Magic, and its picture from KLayout

MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: build/layout/bank.gds

# The script writes every cell into build/layout, so stale .mag files are cleared first.
build/layout/bank.gds: layout/bank.tcl
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/bank.tcl > build/layout.log 2>&1
	test -s $@

layout-png: doc/bank_layout.png

doc/bank_layout.png: build/layout/bank.gds layout/bank_png.py
	$(KLAYOUT_PYTHON) layout/bank_png.py $< $@
