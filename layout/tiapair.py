# ==============================================================================
# tiapair.py  Floorplan of the TIA pair from its drawn leaves
# ==============================================================================
"""Place the drawn OTA, gain trim and phase trim leaves as the TIA pair.

The I TIA sits left of the ladder and the Q TIA right of it, a mirror image
about the ladder's vertical centre line. gopiq_tia, which adds Cf and the
hold clamps, is still a schematic parent, so this cell is a floorplan for
the datasheet and holds no wiring between the leaves.

    python3 layout/tiapair.py   (writes build/layout/gopiq_tiapair.gds)
"""
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("gopiq_ota", "gopiq_gaintrim", "gopiq_phasetrim")
GAP = 10.0


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gopiq_tiapair")
    cells, boxes = {}, {}
    for name in LEAVES:
        leaf = db.Layout()
        leaf.read(str(ROOT / "build" / "layout" / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(leaf.cell(name))
        cells[name], boxes[name] = cell, cell.dbbox()

    ladder = boxes["gopiq_phasetrim"]
    axis = ladder.center().x
    x = ladder.left - GAP
    for name in ("gopiq_gaintrim", "gopiq_ota"):
        box = boxes[name]
        dy = ladder.center().y - box.center().y
        left = x - box.width()
        # I side as drawn, Q side mirrored about the ladder's centre line
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(left - box.left, dy)))
        mirrored = db.DTrans(db.DTrans.M90, 2 * axis - left + box.left, dy)
        top.insert(db.DCellInstArray(cells[name].cell_index(), mirrored))
        x = left - GAP
    top.insert(db.DCellInstArray(cells["gopiq_phasetrim"].cell_index(), db.DTrans()))

    out = ROOT / "build" / "layout" / "gopiq_tiapair.gds"
    layout.write(str(out))
    print(f"wrote {out.relative_to(ROOT)}, {top.dbbox().width():.0f} x {top.dbbox().height():.0f} um")


if __name__ == "__main__":
    main()
