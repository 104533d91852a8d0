# StrongARM comparator layout (layout/strongarm.tcl, Magic with the kit's device generators) and its picture.
#
#   make layout-strongarm       build/layout/strongarm.gds from the Magic script (seconds), log build/layout/strongarm.log
#   make layout-strongarm-png   doc/layout_strongarm.png: the GDS drawn by KLayout's Python, headless
#
# signoff/strongarm.toml judges the GDS (the kit's DRC deck, LVS, extracted capacitance, the block's own row).
# mk/strongarm.mk keeps the schematic bench (make strongarm-bench).
SAL_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SAL_GDS := build/layout/strongarm.gds
PYTHON_EXE ?= python3

.PHONY: layout-strongarm layout-strongarm-png
# signoff/strongarm.toml judges the GDS, so the default build draws it
all: layout-strongarm
layout-strongarm: $(SAL_GDS)

# Magic runs in build/layout, where the script writes strongarm.gds. Its own DRC is printed in the log (the sign-off
# is the kit's KLayout deck); a script error or a missing GDS fails the target.
$(SAL_GDS): layout/strongarm.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(SAL_MAGICRC) $(abspath layout/strongarm.tcl) \
	  </dev/null >strongarm.log 2>&1 || { tail -20 strongarm.log; exit 1; }
	@! grep -qE '^Error|^strongarm: tracks .* overlap' build/layout/strongarm.log \
	  || { grep -E '^Error|overlap' build/layout/strongarm.log; rm -f $@; exit 1; }
	@test -s $@ || { tail -20 build/layout/strongarm.log; echo "strongarm: Magic wrote no GDS"; exit 1; }
	@grep -E '^strongarm: (bounding|Magic DRC boxes)' build/layout/strongarm.log

# Writes doc/layout_strongarm.png (committed): every layer and cell level, the kit's colours (sg13g2.lyp), 1200 px wide.
define SAL_PNG_PY
import sys, klayout.lay as lay
gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
height = int(round(1200 * box.height() / box.width()))
view.save_image_with_options(png, 1200, height, 0, 0, 0, box, False)
endef
export SAL_PNG_PY
layout-strongarm-png: doc/layout_strongarm.png
doc/layout_strongarm.png: $(SAL_GDS) mk/layout_strongarm.mk
	@mkdir -p doc
	$(PYTHON_EXE) -c "$$SAL_PNG_PY" $(SAL_GDS) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@
