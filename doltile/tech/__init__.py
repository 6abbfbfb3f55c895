# SG13G2 technology

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Rules the generators draw to, by their names in the SG13G2 layout rules.
# The values come from the kit's DRC deck, so nothing here is retyped.
RULES_USED = {
    "Act.a": "Activ width",
    "Act.b": "Activ space",
    "Gat.a": "GatPoly width (channel length of a 1.2 V FET)",
    "Gat.b": "GatPoly space",
    "Gat.c": "GatPoly extension over Activ (end cap)",
    "Gat.d": "GatPoly space to Activ",
    "Cnt.a": "Cont size",
    "Cnt.b": "Cont space",
    "Cnt.c": "Activ enclosure of Cont",
    "Cnt.d": "GatPoly enclosure of Cont",
    "Cnt.e": "Cont on GatPoly space to Activ",
    "Cnt.f": "Cont on Activ space to GatPoly",
    "M1.a": "Metal1 width",
    "M1.b": "Metal1 space",
    "M1.c1": "Metal1 endcap enclosure of Cont",
    "M1.e": "Metal1 space where one line is wider than 0.3 um over a run of 1 um",
    "V1.a": "Via1 size",
    "V1.b": "Via1 space",
    "V1.b1": "Via1 space in an array of more than 3 by 3 cuts",
    "V1.c": "Metal1 enclosure of Via1",
    "V1.c1": "Metal1 endcap enclosure of Via1",
    "Mn.a": "Metal2 to Metal5 width",
    "Mn.b": "Metal2 to Metal5 space",
    "Mn.c": "MetalN enclosure of Via(N-1)",
    "Mn.d": "Metal2 to Metal5 area",
    "Mn.e": "Metal2 to Metal5 space where one line is wider than 0.39 um over a run of 1 um",
    "Vn.a": "Via2 to Via4 size",
    "Vn.b": "Via2 to Via4 space",
    "Vn.c": "Metal(N-1) enclosure of ViaN",
    "Vn.c1": "Metal(N-1) endcap enclosure of ViaN",
    "pSD.b": "pSD space",
    "pSD.c": "pSD enclosure of P+Activ in NWell",
    "pSD.c1": "pSD enclosure of P+Activ in PWell",
    "pSD.d": "pSD space to unrelated N+Activ in PWell",
    "pSD.d1": "pSD space to N+Activ in NWell",
    "pSD.i": "pSD enclosure of PFET gate",
    "pSD.j": "pSD space to NFET gate",
    "NW.c": "NWell enclosure of P+Activ",
    "NW.d": "NWell space to external N+Activ",
    "NW.e": "NWell enclosure of NWell tie in N+Activ",
    "NW.f": "NWell space to substrate tie in P+Activ",
    "Sal.b": "SalBlock space",
    "Sal.c": "SalBlock extension over GatPoly",
    "EXTB.b": "EXTBlock space",
    "EXTB.c": "EXTBlock space to pSD",
    "Rppd.a": "rppd body width",
    "Rppd.b": "pSD enclosure of rppd GatPoly",
    "Rppd.c": "SalBlock space to Cont in an rppd head, least and greatest",
    "Rppd.d": "EXTBlock enclosure of rppd GatPoly",
    "Rppd.e": "rppd SalBlock length (body length)",
    "Rhi.a": "rhigh body width",
    "Rhi.c": "pSD and nSD enclosure of rhigh GatPoly",
    "Rhi.d": "SalBlock space to Cont in an rhigh head, least and greatest",
    "Rhi.e": "EXTBlock enclosure of rhigh GatPoly",
    "Rhi.f": "rhigh SalBlock length (body length)",
    "LU.a": "largest space from P+Activ in NWell to an NWell tie",
    "LU.b": "largest space from N+Activ in PWell to a substrate tie",
    "Mn.f": "Metal2 to Metal5 space where one line is wider than 10 um over a run of 10 um",
    "Vn.b1": "Via2 to Via4 space in an array of more than 3 by 3 cuts",
    "TV1.a": "TopVia1 size, also used for Vmim",
    "TV1.b": "TopVia1 space",
    "TV1.c": "Metal5 enclosure of TopVia1",
    "TV1.d": "TopMetal1 enclosure of TopVia1 and Vmim",
    "TM1.a": "TopMetal1 width",
    "TM1.b": "TopMetal1 space",
    # The kit's deck spells the MIM rules (MIM.a to MIM.g) as Mim
    "Mim.a": "MIM width",
    "Mim.b": "MIM space",
    "Mim.c": "Metal5 enclosure of MIM",
    "Mim.d": "MIM enclosure of TopVia1 and Vmim",
    "Mim.f": "least MIM area of one device, in um2",
    "Mim.g": "largest MIM area of one device, in um2",
}


class TechError(Exception):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    purpose: str
    number: int
    datatype: int


def kit_path(kit=KIT, pdk_root=None):
    """Folder of the kit, refusing any kit but SG13G2."""
    if kit != KIT:
        raise TechError(f"kit '{kit}' is not supported: doltile draws for {KIT} only")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set, so the kit's files cannot be found")
    path = Path(root) / kit
    if not path.is_dir():
        raise TechError(f"kit folder {path} does not exist")
    return path


def _existing(path, kind):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"{kind} file {path} is missing")
    return path


def read_layers(path):
    """Layer table from the kit's KLayout layer properties file."""
    path = _existing(path, "layer")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TechError(f"layer file {path} is not valid XML: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None or source is None:
            continue
        if "." not in name:
            raise TechError(f"layer file {path}: entry '{name}' has no purpose")
        base, purpose = name.split(".", 1)
        try:
            number, datatype = (int(part) for part in source.split("@")[0].split("/"))
        except ValueError:
            raise TechError(f"layer file {path}: entry '{name}' has a garbled source '{source}'") from None
        layers[(base, purpose)] = Layer(base, purpose, number, datatype)
    if not layers:
        raise TechError(f"layer file {path} holds no layers")
    return layers


def read_rules(path):
    """Rule values by name from the kit's DRC deck settings."""
    path = _existing(path, "rule")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise TechError(f"rule file {path} is garbled: {error}") from None
    if not isinstance(table, dict) or not table:
        raise TechError(f"rule file {path} holds no rules")

    # Keep numbers only: the kit marks a few rules it does not check with text
    return {key: float(value) for key, value in table.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


class Tech:
    """Layers, rules and the tile grid of SG13G2."""

    dbu = 0.001
    # Tile grid pitch in um, the Metal2 and Metal3 track pitch
    pitch = 0.48

    def __init__(self, kit=KIT, pdk_root=None, layer_file=None, rule_file=None):
        self.kit = kit
        root = kit_path(kit, pdk_root) if layer_file is None or rule_file is None else None
        self.layers = read_layers(layer_file or root / LAYER_FILE)
        self.rules = read_rules(rule_file or root / RULE_FILE)
        missing = [name for name in RULES_USED if name.replace(".", "_") not in self.rules]
        if "grid" not in self.rules:
            missing.append("grid")
        if missing:
            raise TechError(f"rule file lacks rules {', '.join(missing)}")
        self.grid = self.rules["grid"]

    def layer(self, name, purpose="drawing"):
        try:
            return self.layers[(name, purpose)]
        except KeyError:
            raise TechError(f"layer {name}.{purpose} is not in the kit's layer table") from None

    def rule(self, name):
        if name not in RULES_USED:
            raise TechError(f"rule {name} is not one that doltile draws to")
        return self.rules[name.replace(".", "_")]

    def snap(self, value):
        """Round a length in um up to the manufacturing grid."""
        steps = math.ceil(round(value / self.grid, 6))
        return round(steps * self.grid, 6)

    def on_grid(self, value):
        return abs(value / self.grid - round(value / self.grid)) < 1e-6

    def to_dbu(self, value):
        return int(round(value / self.dbu))


_default = None


def default():
    """The kit under PDK_ROOT, read once."""
    global _default
    if _default is None:
        _default = Tech()
    return _default
