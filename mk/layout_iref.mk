# Layout of the reference (layout/iref.tcl, Magic with the kit's device generators) and its picture.
#
#   make layout-iref       build/layout/iref.gds, drawn from source in seconds
#   make layout-iref-png   doc/layout_iref.png (committed), rendered from that GDS by KLayout, headless
#
# Sign-off of the drawn block alone: signoff run signoff/iref.toml (DRC, LVS, extracted capacitance, the tap row).
IREF_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
IREF_GDS := build/layout/iref.gds
PYTHON_EXE ?= python3

.PHONY: layout-iref layout-iref-png
# signoff/iref.toml judges the GDS, so the default build draws it
all: layout-iref
layout-iref: $(IREF_GDS)

# Magic runs in build/layout, where the script writes iref.gds; its log is build/layout/iref.log.
# Magic writes the rhigh units without their nSD (7/0) and EXTBlock (111/0), which the kit's decks need to see an
# rhigh: KLayout adds both to each rhigh cell, equal to its pSD (the poly grown by 0.18 um; Rhi.b wants pSD and nSD
# identical, EXTBlock enclosing the poly by 0.18 um).
define IREF_RHIGH_PY
import sys, klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
psd, nsd, ext = ly.layer(14, 0), ly.layer(7, 0), ly.layer(111, 0)
cells = [cell for cell in ly.each_cell() if cell.name.startswith("rhigh")]
assert cells, "no rhigh cell in " + sys.argv[1]
for cell in cells:
    for shape in cell.each_shape(psd):
        cell.shapes(nsd).insert(shape)
        cell.shapes(ext).insert(shape)
ly.write(sys.argv[1])
endef
export IREF_RHIGH_PY
$(IREF_GDS): layout/iref.tcl mk/layout_iref.mk
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(IREF_MAGICRC) $(abspath layout/iref.tcl) \
	  </dev/null >iref.log 2>&1 || { tail -20 iref.log; exit 1; }
	@grep -q 'No errors found' build/layout/iref.log \
	  || { grep 'Magic DRC' build/layout/iref.log; echo "iref: Magic's DRC found errors"; rm -f $@; exit 1; }
	@test -s $@ || { tail -20 build/layout/iref.log; echo "iref: Magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) -c "$$IREF_RHIGH_PY" $@

# Writes doc/layout_iref.png: the GDS drawn by KLayout's Python, headless, with the kit's layer colours (sg13g2.lyp),
# every cell level shown, 1200 px wide.
define IREF_PNG_PY
import sys, klayout.lay as lay
gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
view.save_image_with_options(png, 1200, int(round(1200 * box.height() / box.width())), 0, 0, 0, box, False)
endef
export IREF_PNG_PY
layout-iref-png: doc/layout_iref.png
doc/layout_iref.png: $(IREF_GDS) mk/layout_iref.mk
	@mkdir -p doc
	$(PYTHON_EXE) -c "$$IREF_PNG_PY" $(IREF_GDS) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@
