PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS = 1

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Several xschem runs that start in the same second can exit with no netlist
# unless undo is kept in memory.
XSCHEM = xschem --rcfile xschemrc --tcl 'set undo_type memory' -n -s -q -x

OTA = build/ota/sky130
LIBRARY = $(wildcard lib/kirnoise/*.tcl)

.PHONY: all netlists layouts decks test check clean

all: netlists layouts

# NETLISTS
netlists: $(OTA)/kirnoise_ota.spice

$(OTA)/kirnoise_ota.spice: designs/ota/sky130/kirnoise_ota.sch designs/ota/sky130/kirnoise_ota.sym xschemrc
	mkdir -p $(@D)
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	test -s $@

# LAYOUTS
layouts: $(OTA)/kirnoise_ota.gds

$(OTA)/kirnoise_ota.gds: designs/ota/sky130/layout.tcl $(OTA)/kirnoise_ota.spice $(LIBRARY)
	$(MAGIC) $< </dev/null
	test -s $@

# TESTS AND SIGN-OFF
test:
	$(MAGIC) tests/tcl/all.tcl </dev/null

check: all test
	signoff run signoff/integrator_sky130.toml

clean:
	rm -rf build
