# writes doc/stage1_layout.png from build/layout/stage1.gds, run by make picture
import os
import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")

view = lay.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("text-visible", "false")
view.load_layout(os.path.join(root, "build/layout/stage1.gds"), True)
view.load_layer_props(os.path.join(technology, "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(os.path.join(root, "doc/stage1_layout.png"), 1100, 480, 0, 0, 0,
                             db.DBox(), False)
