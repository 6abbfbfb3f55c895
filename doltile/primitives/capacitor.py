# MIM capacitor array

import math

import klayout.db as db

from .base import Device, Drawn, Fragment, Pin, Primitive, fmt

MODEL = "cap_cmim"

# Via stack beside each side of the plate, two grid pitches by four
STACK_WIDTH = 0.96
STACK_HEIGHT = 1.92


class CapArray(Primitive):
    """One cap_cmim capacitor tiled from columns by rows of equal MIM units.

    All units share one Metal5 bottom plate and one TopMetal1 top plate,
    which reaches every unit through its own Vmim cuts. Each plate is
    brought down to a Metal2 pin beside the plate area: the top plate on
    the left, through TopVia1 onto a Metal5 island, and the bottom plate on
    the right. With mirror set, the whole array is turned about its vertical
    axis and the top plate's pin lies on the right. Nothing below Metal5 is
    drawn under the plate area.
    """

    prefix = "cap array"
    ports = ("top", "bottom")

    def __init__(self, w, l, columns=1, rows=1, mirror=False, tech=None):
        super().__init__(tech)
        self.params = {key: value for key, value in locals().items() if key not in ("self", "tech", "__class__")}
        for label, count in (("columns", columns), ("rows", rows)):
            self.require(isinstance(count, int) and not isinstance(count, bool) and count >= 1,
                         f"{label} = {count!r} is not a whole count of at least 1")
        for label, size in (("w", w), ("l", l)):
            self.require(isinstance(size, (int, float)) and not isinstance(size, bool) and math.isfinite(size),
                         f"unit {label} = {size!r} is not a length in um")
        self.require(isinstance(mirror, bool), f"mirror = {mirror!r} is not true or false")
        if not mirror:
            del self.params["mirror"]
        self.w, self.l = float(w), float(l)
        self.columns, self.rows = columns, rows
        self.mirror = mirror

        rule = self.tech.rule
        self.require(self.tech.on_grid(self.w) and self.tech.on_grid(self.l),
                     f"unit {self.w} x {self.l} um is off the {self.tech.grid} um grid")
        least = rule("Mim.a")
        for label, size in (("w", self.w), ("l", self.l)):
            self.require(size >= least - 1e-9, f"unit {label} = {size} um is below MIM.a = {least} um")
        area = round(self.w * self.l, 6)
        self.require(area >= rule("Mim.f") - 1e-9,
                     f"unit area {area} um2 is below MIM.f = {rule('Mim.f')} um2")
        self.require(area <= rule("Mim.g") + 1e-9,
                     f"unit area {area} um2 is above MIM.g = {rule('Mim.g')} um2")

    @property
    def name(self):
        return f"cmim_w{fmt(self.w)}_l{fmt(self.l)}_c{self.columns}_r{self.rows}" + ("_m" if self.mirror else "")

    @property
    def count(self):
        return self.columns * self.rows

    def fragment(self):
        params = {"w": self.w, "l": self.l}
        devices = [Device(f"C{index + 1}", MODEL, ("top", "bottom"), params) for index in range(self.count)]
        return Fragment(self.ports, devices)

    def _draw(self, canvas):
        rule = self.tech.rule
        snap = self.tech.snap
        pitch = self.tech.pitch
        half = STACK_WIDTH / 2
        gap = rule("Mim.b")
        enclosure = rule("Mim.c")
        top_via = rule("TV1.a")
        top_enclosure = rule("TV1.d")
        metal_margin = rule("Mn.f") / 2
        top_margin = rule("TM1.b") / 2

        # Space the Vmim cuts at twice TV1.b, as the kit's own cmim device does.
        # The deck checks no Vmim space, and the wider value is the safer one.
        vmim_space = 2 * rule("TV1.b")

        # Let TopMetal1 overhang the MIM to hold TV1.d over the outer Vmim cuts,
        # and further on a short array to reach TM1.a
        array_width = round(self.columns * self.w + (self.columns - 1) * gap, 4)
        array_height = round(self.rows * self.l + (self.rows - 1) * gap, 4)
        overhang = round(top_enclosure - rule("Mim.d"), 4)
        overhang_y = max(overhang, snap((rule("TM1.a") - array_height) / 2))

        # Place the columns: top-plate stack, plate, bottom-plate stack
        reach = max(top_margin + top_enclosure + top_via / 2, metal_margin + half)
        left_centre = round(math.ceil(round(reach / pitch, 6)) * pitch, 4)
        plate_left = round(left_centre + half + rule("Mn.f"), 4)
        mim_left = round(plate_left + enclosure, 4)
        mim_right = round(mim_left + array_width, 4)
        plate_right = round(mim_right + enclosure, 4)
        right_centre = round(math.ceil(round((plate_right + half) / pitch, 6)) * pitch, 4)
        width = self.pitch_up(right_centre + half + metal_margin)

        # Place the rows
        plate_bottom = snap(max(metal_margin, top_margin + overhang_y - enclosure))
        mim_bottom = round(plate_bottom + enclosure, 4)
        mim_top = round(mim_bottom + array_height, 4)
        plate_top = round(mim_top + enclosure, 4)
        height = self.pitch_up(max(plate_top + metal_margin, mim_top + overhang_y + top_margin))

        # Draw the bottom plate
        canvas.rect("Metal5", plate_left, plate_bottom, plate_right, plate_top)

        # Draw the units and their Vmim cuts
        units = []
        for row in range(self.rows):
            for column in range(self.columns):
                x = round(mim_left + column * (self.w + gap), 4)
                y = round(mim_bottom + row * (self.l + gap), 4)
                canvas.rect("MIM", x, y, round(x + self.w, 4), round(y + self.l, 4))
                canvas.contacts_along("Vmim", x, y, round(x + self.w, 4), round(y + self.l, 4),
                                      top_via, vmim_space, rule("Mim.d"))
                units.append(("unit", round(x + self.w / 2, 4), round(y + self.l / 2, 4)))

        # Draw the top plate over the units and out over the island
        top_plate = (round(left_centre - top_via / 2 - top_enclosure, 4), round(mim_bottom - overhang_y, 4),
                     round(mim_right + overhang, 4), round(mim_top + overhang_y, 4))
        canvas.rect("TopMetal1", *top_plate)

        # Keep both stacks short and at mid-height to hold the pins' capacitance
        # to substrate low
        stack_bottom = snap((plate_bottom + plate_top - STACK_HEIGHT) / 2)
        stack_top = round(stack_bottom + STACK_HEIGHT, 4)
        left_stack = (round(left_centre - half, 4), stack_bottom, round(left_centre + half, 4), stack_top)

        # Drop the top plate onto its island
        canvas.rect("Metal5", *left_stack)
        low = max(stack_bottom + rule("TV1.c"), top_plate[1] + top_enclosure)
        high = min(stack_top - rule("TV1.c"), top_plate[3] - top_enclosure)
        canvas.contacts_along("TopVia1", round(left_centre - top_via / 2, 4), round(low, 4),
                              round(left_centre + top_via / 2, 4), round(high, 4), top_via, rule("TV1.b"), 0.0)

        # Bring both plates down to the Metal2 pins
        right_stack = (round(right_centre - half, 4), stack_bottom, round(right_centre + half, 4), stack_top)
        canvas.rect("Metal5", plate_right, stack_bottom, right_stack[2], stack_top)
        for stack in (left_stack, right_stack):
            self._stack(canvas, stack)

        pins = [Pin("top", "Metal2", left_stack), Pin("bottom", "Metal2", right_stack)]
        geometry = {"plate": (plate_left, plate_bottom, plate_right, plate_top)}

        # Turn the drawing about the vertical axis through the tile's centre
        if self.mirror:
            canvas.cell.transform(db.Trans(db.Trans.M90, self.tech.to_dbu(width), 0))

            def turned(box):
                return (round(width - box[2], 4), box[1], round(width - box[0], 4), box[3])

            pins = [Pin(pin.port, pin.layer, turned(pin.box)) for pin in pins]
            units = [(role, round(width - x, 4), y) for role, x, y in units]
            geometry = {"plate": turned(geometry["plate"])}
        return Drawn(canvas.cell, width, height, pins, units, geometry)

    def _stack(self, canvas, box):
        """Metal2 to Metal4 over the whole box, with Via2 to Via4 arrays between them and Metal5."""
        rule = self.tech.rule
        for lower, via in (("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")):
            canvas.rect(lower, *box)
            canvas.contacts_along(via, *box, rule("Vn.a"), rule("Vn.b1"), rule("Vn.c1"))
