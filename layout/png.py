import sys, klayout.db as db, klayout.lay as lay
gds, out = sys.argv[1], sys.argv[2]
w = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
lv = lay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.load_layout(gds, True)
lv.max_hier()
lv.zoom_fit()
lv.add_missing_layers()
lv.save_image(out, w, int(w*0.7))
