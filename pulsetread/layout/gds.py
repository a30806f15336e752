from __future__ import annotations

from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.physical import Rect, Text, VirtualInstance

from ..rules import Rules, RuleError

# 1 um library unit, 1 nm database unit; design coordinates are nm
UNIT, PRECISION = 1e-6, 1e-9


def _layer(r: Rules, name: str) -> tuple[int, int]:
    try:
        return tuple(r.raw["layers"][name])
    except KeyError:
        raise RuleError(f"{r.path}: layers.{name} is missing") from None


def _rect_box(rect: Rect, offset=(0, 0), transform="R0"):
    (x0, y0), (x1, y1) = np.asarray(rect.xy, dtype=np.int64)
    x0, x1 = min(x0, x1) - rect.hextension, max(x0, x1) + rect.hextension
    y0, y1 = min(y0, y1) - rect.vextension, max(y0, y1) + rect.vextension
    if transform == "MY":
        x0, x1 = -x1, -x0
    elif transform == "MX":
        y0, y1 = -y1, -y0
    elif transform != "R0":
        raise RuleError(f"transform {transform} is not written")
    ox, oy = int(offset[0]), int(offset[1])
    return x0 + ox, y0 + oy, x1 + ox, y1 + oy


def shapes(design) -> tuple[list, list]:
    """([(layer name, x0, y0, x1, y1)], [(layer name, text, x, y)]) of a design, flattened."""
    boxes, texts = [], []
    for _, obj in design.items():
        if isinstance(obj, VirtualInstance):
            for e in obj.native_elements.values():
                if isinstance(e, Rect):
                    boxes.append((e.layer[0], *_rect_box(e, obj.xy, obj.transform)))
        elif isinstance(obj, Rect):
            boxes.append((obj.layer[0], *_rect_box(obj)))
        elif isinstance(obj, Text):
            texts.append((obj.layer[0], obj.text, int(obj.xy[0]), int(obj.xy[1])))
    return boxes, texts


def write(cell_name: str, design, rules: Rules, path: str | Path) -> Path:
    lib = gdstk.Library(name="pt_ck12", unit=UNIT, precision=PRECISION)
    top = lib.new_cell(cell_name)
    boxes, texts = shapes(design)
    for name, x0, y0, x1, y1 in boxes:
        l, d = _layer(rules, name)
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=l, datatype=d))
    for name, text, x, y in texts:
        l, d = _layer(rules, name)
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=l, texttype=d))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
