PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
SKY130_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the GDS and the LEF of a cell come from one run of its script
build/gds/%.gds build/lef/%.lef: layout/sky130/%.tcl layout/sky130/common.tcl build/netlists/sky130/%.spice
	mkdir -p build/layout/$* build/gds build/lef
	cd build/layout/$* && NETLIST=$(CURDIR)/build/netlists/sky130/$*.spice GDS=$(CURDIR)/build/gds/$*.gds LEF=$(CURDIR)/build/lef/$*.lef \
		$(MAGIC) -dnull -noconsole -rcfile $(SKY130_MAGICRC) $(CURDIR)/layout/sky130/$*.tcl \
		< /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	grep "^$* layout" build/layout/$*/magic.log

.PHONY: check-layout

# Every check runs before the verdict, so that one failure does not hide another.
check-layout: build/gds/vdba.gds build/gds/cgm_bias.gds $(VENV)/stamp
	status=0; \
	$(PYTHON) layout/checks/guard_ring.py build/gds/vdba.gds vdba || status=1; \
	$(PYTHON) layout/checks/centroid.py build/gds/vdba.gds vdba || status=1; \
	$(PYTHON) layout/checks/centroid.py build/gds/cgm_bias.gds cgm_bias --gate a --groups a:VDD b:rb IBIAS:VDD || status=1; \
	$(PYTHON) layout/checks/centroid.py build/gds/cgm_bias.gds cgm_bias --gate b --groups a:VSS b:VSS || status=1; \
	exit $$status
