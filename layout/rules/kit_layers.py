import argparse
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db


class RuleInputError(Exception):
    pass


def default_layer_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleInputError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def read_layer_table(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleInputError(f"cannot read the layer table {path}: {error}")

    table = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").strip()
        if not name or not source:
            continue
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not match:
            raise RuleInputError(f"layer {name} has no layer/datatype pair in {path}: {source}")
        numbers = (int(match[1]), int(match[2]))
        if table.get(name, numbers) != numbers:
            raise RuleInputError(f"layer {name} appears twice with different numbers in {path}")
        table[name] = numbers
    return table


def layer_numbers(path, names):
    table = read_layer_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise RuleInputError(f"layer table {path} has no {', '.join(missing)}")
    return {name: table[name] for name in names}


def open_top(gds, top_name):
    path = Path(gds)
    if not path.is_file():
        raise RuleInputError(f"{gds} does not exist")
    if path.stat().st_size == 0:
        raise RuleInputError(f"{gds} is an empty file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"cannot read {gds}: {error}")

    top = layout.cell(top_name)
    if top is None:
        raise RuleInputError(f"{gds} has no cell {top_name}")
    if top.dbbox().empty():
        raise RuleInputError(f"cell {top_name} in {gds} holds no shapes")
    return layout, top


def region(layout, top, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--layers", help="KLayout layer properties file of the kit (default: sg13g2.lyp of the PDK)")
    return parser.parse_args()


def place(layout, box):
    dbu = layout.dbu
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"
