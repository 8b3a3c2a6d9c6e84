"""Kit PCells placed with KLayout; run as `klayout -zz -r place.py -rd cell=NAME -rd design=FILE -rd out=GDS`."""

import json
import sys
from pathlib import Path

import pya

# KLayout's own Python ignores PYTHONPATH, so the package folder is added here
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from dowse import kit, spec
from dowse.layout import floorplan

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "metal1": (8, 0), "metal5": (67, 0),
          "topmetal1": (126, 0), "mim": (36, 0)}


def um(value: float) -> str:
    return f"{value:.3f}u"


def shapes_of(layout, cell, layer, transform):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    boxes = []
    for item in cell.begin_shapes_rec(index).each():
        if item.shape().is_text():
            continue
        box = item.shape().bbox().transformed(item.trans()).transformed(transform)
        boxes.append([box.left * layout.dbu, box.bottom * layout.dbu,
                      box.right * layout.dbu, box.top * layout.dbu])
    return sorted(boxes)


def place(layout, top, plan):
    record = []
    for item in plan:
        pcell = layout.create_cell(item["pcell"], kit.PCELL_LIBRARY, item["params"])
        if pcell is None:
            raise RuntimeError(f"the kit has no PCell {item['pcell']}")
        x, y = item["at"]
        transform = pya.Trans(round(x / layout.dbu), round(y / layout.dbu))
        top.insert(pya.CellInstArray(pcell.cell_index(), transform))
        entry = dict(item)
        entry["shapes"] = {layer: shapes_of(layout, pcell, layer, transform) for layer in LAYERS}
        bbox = pcell.bbox().transformed(transform)
        entry["bbox"] = [bbox.left * layout.dbu, bbox.bottom * layout.dbu,
                         bbox.right * layout.dbu, bbox.top * layout.dbu]
        record.append(entry)
    return record


def main(cell_name: str, design_file: str, out: str):
    design = spec.load(design_file)
    layout = pya.Layout()
    layout.technology_name = kit.TECHNOLOGY
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)

    plan = floorplan.plan(cell_name, design, um)
    record = place(layout, top, plan["instances"])

    # PCell proxies become plain shapes, so gdstk sees every one of them
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out, options)

    plan["instances"] = record
    Path(out).with_suffix(".json").write_text(json.dumps(plan, indent=1))


main(cell, design, out)  # noqa: F821 (set by klayout -rd)
