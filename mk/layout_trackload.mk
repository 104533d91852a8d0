# Tracking load layout (layout/trackload.tcl, Magic with the kit's device generator) and its picture.
#
#   make layout-trackload       build/layout/trackload.gds from the Magic script (seconds)
#   make layout-trackload-png   writes doc/layout_trackload.png: the GDS drawn by KLayout, headless
#
# signoff/trackload.toml judges the GDS (DRC, LVS, extracted capacitance, the sink-ratio row).
TL_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TL_GDS := build/layout/trackload.gds
PYTHON_EXE ?= python3

.PHONY: layout-trackload layout-trackload-png
# signoff/trackload.toml and signoff/temvis.toml judge the GDS, so the default build draws it
all: layout-trackload
layout-trackload: $(TL_GDS)

# Magic runs in build/layout, where the script writes trackload.gds; its log is build/layout/trackload.log.
$(TL_GDS): layout/trackload.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(TL_MAGICRC) $(abspath layout/trackload.tcl) \
	  </dev/null >trackload.log 2>&1 || { tail -20 trackload.log; exit 1; }
	@grep -q 'No errors found' build/layout/trackload.log \
	  || { grep 'Magic DRC' build/layout/trackload.log; echo "trackload: Magic's DRC found errors"; rm -f $@; exit 1; }
	@test -s $@ || { tail -20 build/layout/trackload.log; echo "trackload: Magic wrote no GDS"; exit 1; }

# Writes doc/layout_trackload.png (committed): the GDS drawn by KLayout's Python, headless, with the kit's layer
# colours (sg13g2.lyp), every cell level shown, 1200 px wide.
define TL_PNG_PY
import sys, klayout.lay as lay
gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 300)
endef
export TL_PNG_PY
layout-trackload-png: $(TL_GDS)
	@mkdir -p doc
	$(PYTHON_EXE) -c "$$TL_PNG_PY" $(TL_GDS) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/layout_trackload.png
