# LEF abstract

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
SUPPLY_USE = {"vdd": "POWER", "vss": "GROUND"}


class LefError(ValueError):
    pass


def _number(value):
    return f"{value:.3f}"


def _rect_line(box):
    return "        RECT " + " ".join(_number(value) for value in box) + " ;"


def abstract(built, placement, tech):
    """LEF of a built placement: its size, each port on the metal that is labelled, the rest as obstruction."""
    if not built.labels:
        raise LefError(f"{placement.name}: no port is labelled, so the LEF would have no pins")
    dbu = tech.dbu
    pins = {}
    for port, layer, box in built.labels:
        if layer not in METALS:
            raise LefError(f"{placement.name}: port {port} is labelled on {layer}, which is no routing metal")
        pins.setdefault(port, []).append((layer, box))
    missing = [port for port in placement.ports if port not in pins]
    if missing:
        raise LefError(f"{placement.name}: ports {missing} have no labelled shape")
    directions = getattr(placement, "directions", None) or {}

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {placement.name}",
             "    CLASS BLOCK ;",
             "    ORIGIN 0 0 ;",
             f"    FOREIGN {placement.name} 0 0 ;",
             f"    SIZE {_number(built.width)} BY {_number(built.height)} ;"]

    # Pins, a rectangle for each labelled shape
    for port in placement.ports:
        lines.append(f"    PIN {port}")
        lines.append(f"        DIRECTION {directions.get(port, 'INOUT')} ;")
        lines.append(f"        USE {SUPPLY_USE.get(port, 'SIGNAL')} ;")
        lines.append("        PORT")
        for layer, box in pins[port]:
            lines.append(f"        LAYER {layer} ;")
            lines.append(_rect_line(box).replace("        RECT", "            RECT"))
        lines.append("        END")
        lines.append(f"    END {port}")

    # Obstructions: every metal shape, less the pin rectangles
    obstruction = []
    for layer_name in METALS:
        layer = tech.layer(layer_name)
        index = built.layout.find_layer(layer.number, layer.datatype)
        if index is None:
            continue
        region = db.Region(built.cell.begin_shapes_rec(index)).merged()
        for port, layer_of_pin, box in built.labels:
            if layer_of_pin == layer_name:
                region -= db.Region(db.Box(*[tech.to_dbu(value) for value in box]))
        boxes = [box for polygon in region.decompose_trapezoids_to_region().each() for box in [polygon.bbox()]]
        if boxes:
            obstruction.append(f"        LAYER {layer_name} ;")
            obstruction += [_rect_line((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
                            for box in sorted(boxes, key=lambda box: (box.bottom, box.left))]
    if obstruction:
        lines.append("    OBS")
        lines += obstruction
        lines.append("    END")
    lines += [f"END {placement.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
