TCLSH ?= tclsh
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = adi_esw_x1 adi_hsw0_x1
GDS = $(CELLS:%=build/gds/%.gds)
PLACEMENT = tcl/record.tcl tcl/layout.tcl tcl/build.tcl

.PHONY: all cells views signoff test clean

all: cells

cells: $(GDS)

# magic exits 0 after a failed layout source, so the missing GDS is the verdict
build/gds/%.gds: layout/%.tcl $(PLACEMENT)
	@mkdir -p build/log
	@rm -f $@ build/lef/$*.lef
	cd build && ADI_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/build.tcl \
		</dev/null >log/$*.magic.log 2>&1
	@test -f $@ || { grep -i 'error\|adi:' build/log/$*.magic.log; echo "no layout for $*"; exit 1; }

views: cells
	cp $(CELLS:%=build/lef/%.lef) lef/

signoff: cells
	signoff run signoff/adi.toml

test: cells
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
