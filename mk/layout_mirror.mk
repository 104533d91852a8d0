# Layout of the PMOS mirror (layout/mirror.tcl, Magic with the kit's device generator) and its picture.
#
#   make layout-mirror       build/layout/mirror.gds, drawn from source in a few seconds
#   make layout-mirror-png   doc/layout_mirror.png, rendered from that GDS by KLayout (headless)
#
# Sign-off of the drawn block alone: signoff run signoff/mirror.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout-mirror layout-mirror-png
# signoff/mirror.toml judges the GDS, so the default build draws it
all: layout-mirror
layout-mirror: $(LAYOUT_DIR)/mirror.gds
$(LAYOUT_DIR)/mirror.gds: layout/mirror.tcl
	@mkdir -p $(LAYOUT_DIR) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mirror.tcl </dev/null >$(LAYOUT_DIR)/mirror.log 2>&1 \
	  || { tail -20 $(LAYOUT_DIR)/mirror.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (see $(LAYOUT_DIR)/mirror.log)"; exit 1; }

# The picture's generator: KLayout's Python, headless, with the kit's layer colours (sg13g2.lyp).
define MIRROR_PNG_PY
# Writes doc/layout_mirror.png: the drawn mirror (build/layout/mirror.gds), every layer, 900 px wide.
import sys
import klayout.lay as lay
gds, png, lyp = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
height = int(round(900 * box.height() / box.width()))
view.save_image_with_options(png, 900, height, 0, 0, 0, box, False)
endef
export MIRROR_PNG_PY

layout-mirror-png: doc/layout_mirror.png
doc/layout_mirror.png: $(LAYOUT_DIR)/mirror.gds mk/layout_mirror.mk
	$(PYTHON_EXE) -c "$$MIRROR_PNG_PY" $< $@ $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
