import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/capspyk.gds"
PNG = ROOT / "doc/capspyk_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

if not GDS.exists():
    sys.exit(f"{GDS.relative_to(ROOT)} is missing: run make layout first")
view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
view.zoom_fit()
view.save_image(str(PNG), 800, 560)
print(f"wrote {PNG.relative_to(ROOT)}")
