# ----------------------------------------------------------------------------
# plot_gds.py  picture of a drawn GDS cell
# ----------------------------------------------------------------------------
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# ---------------------------------------------------------------- layers drawn
# Cuts are left out: at this scale they only darken the picture.
STYLE = [
    ((64, 20), "nwell",  "#c8c8ff", 0.5),
    ((65, 44), "tap",    "#808000", 0.7),
    ((65, 20), "diff",   "#30a030", 0.7),
    ((66, 20), "poly",   "#d03030", 0.6),
    ((86, 20), "rpm",    "#ff9f40", 0.3),
    ((68, 20), "met1",   "#3050ff", 0.35),
    ((69, 20), "met2",   "#ff40ff", 0.35),
    ((70, 20), "met3",   "#20c0c0", 0.4),
    ((89, 44), "capm",   "#606060", 0.4),
    ((71, 20), "met4",   "#ffd000", 0.3),
]

source, target = sys.argv[1], sys.argv[2]
library = gdstk.read_gds(source)
cell = library.top_level()[0]
polygons = cell.get_polygons()
(x0, y0), (x1, y1) = cell.bounding_box()

# A cell taller than wide is drawn turned by 90 degrees, so that it fills a
# landscape picture of 600 by 400 pixels.
turned = (y1 - y0) > (x1 - x0)
def points(polygon):
    return polygon.points[:, ::-1] if turned else polygon.points

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for (layer, datatype), name, color, alpha in STYLE:
    shapes = [points(p) for p in polygons if p.layer == layer and p.datatype == datatype]
    if shapes:
        axes.add_collection(PolyCollection(shapes, facecolor=color, edgecolor="none",
                                           alpha=alpha, label=name))

if turned:
    x0, y0, x1, y1 = y0, x0, y1, x1
axes.set_xlim(x0 - 2, x1 + 2)
axes.set_ylim(y0 - 2, y1 + 2)
axes.set_aspect("equal")
axes.set_xlabel("y (um)" if turned else "x (um)")
axes.set_ylabel("x (um)" if turned else "y (um)")
width, height = (y1 - y0, x1 - x0) if turned else (x1 - x0, y1 - y0)
axes.set_title(f"{cell.name}, {width:.0f} um wide by {height:.0f} um tall"
               + (", drawn turned by 90 degrees" if turned else ""), fontsize=9)
axes.legend(loc="upper left", bbox_to_anchor=(0.0, -0.25), ncol=5, fontsize=7, frameon=False)
figure.tight_layout()
figure.savefig(target, metadata={"Software": "layout/plot_gds.py", "Source": source})
