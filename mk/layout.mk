# ------------------------------------------------------------------------------
# layout.mk  Magic layouts and their pictures
# ------------------------------------------------------------------------------

MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUT_GDS   := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_LEF   := $(LAYOUT_CELLS:%=build/lef/%.lef)
LAYOUT_PNG   := $(LAYOUT_CELLS:%=doc/layout_%.png)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_LEF)

layout-png: $(LAYOUT_PNG)

# Magic runs in batch from the project root, where each script writes its
# GDS and its LEF abstract
build/gds/%.gds: layout/%.tcl $(wildcard layout/common/*.tcl)
	@mkdir -p $(@D)
	@rm -f $@ build/lef/$*.lef
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 \
		|| (tail -20 build/gds/$*.log; exit 1)
	@test -s $@ || (tail -20 build/gds/$*.log; echo "$@ not written"; exit 1)
	@test -s build/lef/$*.lef || (tail -20 build/gds/$*.log; echo "build/lef/$*.lef not written"; exit 1)

build/lef/%.lef: build/gds/%.gds
	@test -s $@ || (echo "$@ not written by layout/$*.tcl"; exit 1)

doc/layout_%.png: build/gds/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $* $@
