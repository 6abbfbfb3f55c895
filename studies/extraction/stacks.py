# Bus stacks of the stage's pair

import argparse
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from designs.vga import cells
from doltile import netlister, tiler
from doltile.placement import Placement, Ring, Tile
from doltile.primitives import MosUnit, Pair
from wiring import EXTRACTED, WiringError, wiring

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build/stacks"
NETS = {"da": "outn", "db": "outp", "ga": "g1p", "gb": "g1n", "sa": "sp", "sb": "sn", "b": "vss"}

# Tracks of each bus in the tile, vss shield tracks, and the unit's options
CANDIDATES = {
    "pitch": ({"sa": 1, "sb": 2, "da": 7, "db": 8, "ga": 9, "gb": 10}, (), False, False),
    "shields": ({"sa": 1, "sb": 2, "da": 7, "db": 9, "ga": 10, "gb": 12}, (8, 11), False, False),
    "gates_over": ({"sa": 1, "sb": 2, "da": 7, "db": 9, "ga": 11, "gb": 13}, (), False, True),
    "gates_under_full": ({"sa": 1, "sb": 2, "ga": 4, "gb": 6, "da": 8, "db": 10}, (), False, False),
    "gates_under_short": ({"sa": 1, "sb": 2, "ga": 4, "gb": 6, "da": 8, "db": 10}, (), True, False),
    "three_pitches": ({"sa": 1, "sb": 2, "ga": 4, "gb": 7, "da": 10, "db": 13}, (), True, True),
}

COUPLINGS = [("g1p", "g1n"), ("outp", "outn"), ("g1p", "outp"), ("g1n", "outn"), ("g1p", "outn"), ("g1n", "outp")]


class Stack(Pair):
    """The stage's pair with its buses on given tracks, and vss shields on others."""

    def __init__(self, label, tracks, shields=(), short_gate=False, narrow_drain=False):
        base = cells.stage_parts()["pair"]
        super().__init__(base.kind, base.w, base.l, base.nf, base.units)
        self.label, self.tracks, self.shields = label, dict(tracks), tuple(shields)
        tech = self.tech
        pitch = tech.pitch
        least = tech.rule("V1.a") + 2 * tech.rule("V1.c1")
        low_s, high_s = sorted((tracks["sa"], tracks["sb"]))
        low_d, high_d = sorted((tracks["da"], tracks["db"]))
        shape = dict(source_strap=round((high_s - low_s) * pitch + least, 4),
                     drain_strap=round((high_d - low_d) * pitch + least, 4), tech=tech)

        # Lift the source strap under its buses, then the drain strap under its own
        flat = MosUnit(self.kind, self.unit_w, self.l, self.nf, **shape).stack()
        lift = round((low_s + high_s) / 2 * pitch - flat["shift_y"] - (flat["source_bottom"] + flat["source_top"]) / 2, 4)
        drain_mid = lift + flat["shift_y"] + (flat["drain_bottom"] + flat["drain_top"]) / 2
        drain_lift = round((low_d + high_d) / 2 * pitch - drain_mid, 4)
        if min(lift, drain_lift) < 0:
            raise ValueError(f"{label}: the straps cannot reach tracks {tracks}")
        shape.update(lift=lift, drain_lift=drain_lift)

        # Reach the upper gate bus, and each shield on the dummies' gate strips
        def extend(top, short):
            probe = MosUnit(self.kind, self.unit_w, self.l, self.nf, short_gate=short, **shape).stack()
            needed = top * pitch + least / 2 - probe["shift_y"] - probe["gate_top"]
            return tech.snap(needed) if needed > 0 else 0.0

        gates = max(tracks["ga"], tracks["gb"])
        self.unit = MosUnit(self.kind, self.unit_w, self.l, self.nf, gate_extend=extend(gates, short_gate),
                            short_gate=short_gate, narrow_drain=narrow_drain, **shape)
        self.dummy = MosUnit(self.kind, self.unit_w, self.l, self.nf, tied=True, narrow_drain=narrow_drain,
                             gate_extend=extend(max((gates,) + self.shields), False), **shape)

    @property
    def name(self):
        return f"{super().name}_{self.label}"

    def _draw(self, canvas):
        drawn = super()._draw(canvas)
        tech = self.tech
        half = tech.rule("V1.a") / 2
        unit = self.unit.draw(canvas.layout)
        gate = self.dummy.draw(canvas.layout).geometry["gate"]

        # Draw each shield across the row, cut onto the gate strip of both dummies
        for track in self.shields:
            y = track * tech.pitch
            canvas.rect("Metal2", 0.0, y - 0.1, drawn.width, y + 0.1)
            for offset in (0.0, drawn.width - unit.width):
                x = offset + (gate[0] + gate[2]) / 2
                canvas.rect("Via1", x - half, y - half, x + half, y + half)
        return drawn


def extract(label, pair):
    """Extract one pair alone in its ptap ring with signoff, and return its wiring by net and by pair of nets."""
    name = f"stack_{label}"
    placement = Placement(name, ["g1p", "g1n", "outp", "outn", "sp", "sn", "vss"],
                          [Tile("XP", pair, 0, 0, NETS)], ring=Ring("ptap", "vss"))
    tiler.build(placement).layout.write(str(OUT / f"{name}.gds"))
    (OUT / f"{name}.spice").write_text(netlister.netlist(placement))
    (OUT / "stacks.toml").write_text('include = "signoff/vga.limits.toml"\nname = "stacks"\n'
                                     f'[library]\ncells = ["{name}"]\n'
                                     'layout = "build/stacks/{cell}.gds"\n'
                                     'schematic = "build/stacks/{cell}.spice"\n')
    subprocess.run(["signoff", "extract", str(OUT / "stacks.toml"), name], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return wiring(EXTRACTED / f"{name}.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(description="extract bus stacks of the stage's pair alone")
    parser.add_argument("names", nargs="*", help="candidates to run (default: all, then the pair as drawn)")
    args = parser.parse_args(argv)
    names = args.names or list(CANDIDATES) + ["drawn"]
    unknown = [name for name in names if name not in CANDIDATES and name != "drawn"]
    if unknown:
        print(f"stacks: no candidate {', '.join(unknown)}; known: {', '.join(CANDIDATES)}, drawn", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)

    rows = []
    for name in names:
        print(f"extract: {name}", flush=True)
        try:
            pair = cells.stage_parts()["pair"] if name == "drawn" else Stack(name, *CANDIDATES[name])
            totals, partners = extract(name, pair)
        except (WiringError, subprocess.CalledProcessError, ValueError) as error:
            print(f"stacks: {name}: {error}", file=sys.stderr)
            return 1
        height = pair.draw(db.Layout()).height
        rows.append((name, height, totals, partners))

    print(f"{'stack':<18}{'height':>7}" + "".join(f"{net:>7}" for net in ("g1p", "g1n", "outp", "outn"))
          + "".join(f"{a + '-' + b:>11}" for a, b in COUPLINGS) + "  (um, fF)")
    for name, height, totals, partners in rows:
        print(f"{name:<18}{height:>7.2f}" + "".join(f"{totals[net]:>7.2f}" for net in ("g1p", "g1n", "outp", "outn"))
              + "".join(f"{partners.get(pair, 0.0):>11.2f}" for pair in COUPLINGS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
