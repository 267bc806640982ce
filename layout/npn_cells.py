"""Write each npn13G2 variant of the core as its own flat GDS cell from the kit's PCells.

Magic reads these after `gds readonly true`. The bar extents of every variant go to
npn_cells.tcl beside the GDS, so that the layout script can wire to them.
"""
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ["KLAYOUT_PATH"] = str(KIT)
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)


def bars(cell, layer):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))
    return [box for box in (polygon.bbox() for polygon in region.each_merged())]


def write_variant(nx, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    top = layout.create_cell(f"npn13g2_nx{nx}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(str(folder / f"npn13g2_nx{nx}.gds"))

    # collector is the upper Metal1 bar, base the lower one, emitters share the Metal2 bar
    metal1 = sorted((box for box in bars(top, METAL1) if box.width() > box.height()), key=lambda box: box.bottom)
    emitter = bars(top, METAL2)[0]
    frame = top.bbox_per_layer(layout.layer(*PSD))
    microns = lambda box: " ".join(f"{value * layout.dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))  # noqa: E731
    return (f"set npn_geometry({nx}) {{collector {{{microns(metal1[-1])}}} base {{{microns(metal1[0])}}}"
            f" emitter {{{microns(emitter)}}} frame {{{microns(frame)}}}}}")


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    variants = sorted({int(value) for value in sys.argv[2:]}) or [1, 2, 5, 10]
    lines = [write_variant(nx, folder) for nx in variants]
    (folder / "npn_cells.tcl").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
