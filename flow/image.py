import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

work, output = Path(sys.argv[1]), Path(sys.argv[2])
platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"
routed = work / "results" / "asap7" / "hebilock_ctrl" / "base" / "5_route.def"
if not routed.exists():
    sys.exit(f"no routed DEF {routed}")

# the cells' shapes come from the kit's LEFs, so the picture shows pins and wires, not transistors
options = db.LoadLayoutOptions()
options.lefdef_config.lef_files = [str(platform / "lef" / "asap7_tech_1x_201209.lef"),
                                   str(platform / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef"),
                                   str(platform / "lef" / "asap7sc7p5t_28_SL_1x_220121a.lef")]
options.lefdef_config.read_lef_with_def = False

view = lay.LayoutView()
view.load_layout(str(routed), options, True)
view.max_hier()
view.zoom_fit()
output.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(output), 600, 600)
print(f"wrote {output}")
