PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
SKY130_MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/gds/vdba.gds build/lef/vdba.lef &: layout/sky130/vdba.tcl build/netlists/sky130/vdba.spice
	mkdir -p build/layout/vdba $(@D)
	cd build/layout/vdba && NETLIST=$(CURDIR)/build/netlists/sky130/vdba.spice GDS=$(CURDIR)/build/gds/vdba.gds LEF=$(CURDIR)/build/lef/vdba.lef \
		$(MAGIC) -dnull -noconsole -rcfile $(SKY130_MAGICRC) $(CURDIR)/layout/sky130/vdba.tcl \
		< /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	grep "^vdba layout" build/layout/vdba/magic.log

.PHONY: check-layout

# Both checks run before the verdict, so that one failure does not hide the other.
check-layout: build/gds/vdba.gds $(VENV)/stamp
	status=0; \
	$(PYTHON) layout/checks/guard_ring.py build/gds/vdba.gds vdba || status=1; \
	$(PYTHON) layout/checks/centroid.py build/gds/vdba.gds vdba || status=1; \
	exit $$status
