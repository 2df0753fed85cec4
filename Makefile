PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

LEAVES := colpitts taildac bias tuning detector comparator buffer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# xschem comments out its top .subckt; restore it so decks can include the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	$(XSCHEM) -o build/xschem/raw $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice > $@

clean:
	rm -rf build
