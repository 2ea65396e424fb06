# keep the including makefile's own default goal
layout_default_goal := $(.DEFAULT_GOAL)

MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: build/layout/issel_ota.gds

# magic runs inside build/layout, so nothing it writes lands in the tree;
# it exits 0 after a script error too, so the GDS it writes last is the check
build/layout/issel_ota.gds: layout/issel_ota.tcl
	@mkdir -p build/layout
	rm -f build/layout/issel_ota.gds
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath layout/issel_ota.tcl) < /dev/null > issel_ota.log 2>&1
	test -s build/layout/issel_ota.gds || { grep -i error build/layout/issel_ota.log; exit 1; }
	grep '^issel_ota: ' build/layout/issel_ota.log

layout-png: build/layout/issel_ota.gds layout/issel_ota_png.py
	GDS=$< PNG=doc/issel_ota_layout.png $(KLAYOUT) -zz -r layout/issel_ota_png.py

.DEFAULT_GOAL := $(layout_default_goal)
