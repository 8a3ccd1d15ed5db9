"""sky130A GDS layer map and the design-rule numbers the layout generators use.

Layer numbers
-------------
Read at import from the kit's KLayout layer-properties file
``$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp``: every entry there is
named ``<layer>.<purpose> - <gds layer>/<datatype>`` (e.g. ``met1.pin - 68/16``).
Nothing is typed in by hand; if the file is missing, import fails with a clear
message.  Use ``gds('met1')`` / ``gds('met1', 'pin')`` or the ``LAYERS`` dict.

Note the kit's irregular purposes, which come straight from that file:
``pwell.pin`` is 122/16 and ``pwell.label`` is 64/59 (Magic reads them as the
substrate port/text), ``licon1.pin`` is 66/58, ``tap.pin`` is 65/48.  The MIM
capacitor top plate is ``capm`` (89/44); ``via3`` (70/44) is the cut above it.

Design rules
------------
``RULES`` maps a rule name (SkyWater periphery-rule names, e.g. ``'poly.1a'``)
to a ``Rule``.  Each rule carries a stated value (our table below) and, where
the kit carries the number in a machine-readable file, the value read from:

1. the KLayout deck ``libs.tech/klayout/drc/sky130A_mr.drc`` (every check ends
   in ``.output("rule", "rule : text : <value>um")``), else
2. the Magic tech file ``libs.tech/magic/sky130A.tech`` DRC section (rules whose
   message ends in ``(rule)`` with a single rule name; values in nm).

``Rule.value`` is the kit value when one was read, else the stated value;
``Rule.source`` says which.  ``rule_disagreements()`` lists rules whose stated
value differs from the kit (the tests require it to be empty).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import pdk_dir


def kit_lyp() -> Path:
    return pdk_dir() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def kit_klayout_drc() -> Path:
    return pdk_dir() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def kit_magic_tech() -> Path:
    return pdk_dir() / "libs.tech" / "magic" / "sky130A.tech"


# ---------------------------------------------------------------- layers

_LYP_NAME = re.compile(r"<name>\s*([A-Za-z0-9_]+)(?:\.([A-Za-z0-9_]+))?\s*-\s*(\d+)/(\d+)\s*</name>")


def _parse_lyp(path: Path) -> dict[str, dict[str, tuple[int, int]]]:
    if not path.is_file():
        raise FileNotFoundError(
            f"kit layer file not found: {path} (set PDK_ROOT to the folder holding sky130A)")
    table: dict[str, dict[str, tuple[int, int]]] = {}
    for m in _LYP_NAME.finditer(path.read_text()):
        layer, purpose, num, dt = m.group(1), m.group(2) or "drawing", int(m.group(3)), int(m.group(4))
        if layer == "boundary":          # several unnamed boundary entries
            continue
        table.setdefault(layer, {}).setdefault(purpose, (num, dt))
    if "met1" not in table or "drawing" not in table["met1"]:
        raise ValueError(f"could not read the layer map from {path}")
    return table


LAYERS: dict[str, dict[str, tuple[int, int]]] = _parse_lyp(kit_lyp())

# Layers the generators rely on; checked present at import.
USED = ("diff", "tap", "nwell", "dnwell", "pwell", "poly", "licon1", "li1", "mcon",
        "met1", "via", "met2", "via2", "met3", "via3", "capm", "met4", "nsdm", "psdm",
        "npc", "hvtp", "lvtn", "rpm", "urpm", "areaid", "prBoundary")
_missing = [n for n in USED if n not in LAYERS]
if _missing:
    raise ValueError(f"{kit_lyp()} lacks layers {_missing}")

# short names the generators use
ALIAS = {"licon": "licon1", "li": "li1", "m1": "met1", "m2": "met2", "m3": "met3",
         "m4": "met4", "via1": "via", "boundary": "prBoundary"}


def gds(layer: str, purpose: str = "drawing") -> tuple[int, int]:
    """(GDS layer, datatype) of ``layer.purpose`` from the kit's .lyp."""
    name = ALIAS.get(layer, layer)
    try:
        return LAYERS[name][purpose]
    except KeyError:
        have = sorted(LAYERS.get(name, {}))
        raise KeyError(f"no {name}.{purpose} in {kit_lyp().name} (purposes: {have})") from None


def areaid(kind: str) -> tuple[int, int]:
    """e.g. areaid('core'), areaid('diode'), areaid('standardc')."""
    return gds("areaid", kind)


# ---------------------------------------------------------------- rules

@dataclass(frozen=True)
class Rule:
    name: str
    kind: str            # width / space / enclosure / extension / area / size
    what: str
    stated: float        # um (um^2 for area)
    kit: float | None    # value read from the kit, if any
    source: str          # 'klayout:sky130A_mr.drc', 'magic:sky130A.tech' or 'stated'

    @property
    def value(self) -> float:
        return self.kit if self.kit is not None else self.stated


# (rule name, aliases used by the kit files ('kl:'/'mg:' = that file only),
#  kind, what, stated value in um)
# Stated values: SkyWater SKY130 periphery rules (skywater-pdk docs, "Periphery
# rules"), as named there.
_TABLE = [
    ("difftap.1", ("difftap.1_a", "diff/tap.1"), "width", "diff/tap width", 0.15),
    ("difftap.3", ("diff/tap.3",), "space", "diff/tap spacing", 0.27),
    ("difftap.4", ("diff/tap.4",), "extension", "butting tap length", 0.29),
    ("difftap.8", ("diff/tap.8",), "enclosure", "nwell enclosure of p-diff", 0.18),
    ("difftap.9", ("diff/tap.9",), "space", "n-diff to nwell spacing", 0.34),
    ("difftap.10", ("diff/tap.10",), "enclosure", "nwell enclosure of n-tap", 0.18),
    ("difftap.11", ("diff/tap.11",), "space", "p-tap to nwell spacing", 0.13),
    ("nwell.1", (), "width", "nwell width", 0.84),
    ("nwell.2a", (), "space", "nwell spacing", 1.27),
    # the KLayout deck numbers the dnwell rules one lower than the rule book
    ("dnwell.2", ("kl:dnwell.1", "mg:dnwell.2"), "width", "deep nwell width", 3.0),
    ("dnwell.3", ("kl:dnwell.2", "mg:dnwell.3"), "space", "deep nwell spacing", 6.3),
    ("poly.1a", (), "width", "poly width (= min L)", 0.15),
    ("poly.2", (), "space", "poly spacing", 0.21),
    ("poly.4", (), "space", "poly (non-gate) to diff spacing", 0.075),
    ("poly.7", (), "extension", "diff extension beyond gate", 0.25),
    ("poly.8", (), "extension", "poly endcap beyond diff", 0.13),
    ("licon.1", ("licon.3",), "size", "licon width (exact)", 0.17),
    ("licon.2", (), "space", "licon spacing", 0.17),
    ("licon.5a", (), "enclosure", "diff enclosure of licon", 0.04),
    ("licon.5c", (), "enclosure", "diff enclosure of licon, one direction", 0.06),
    ("licon.7", (), "enclosure", "tap enclosure of licon, one direction", 0.12),
    ("licon.8", (), "enclosure", "poly enclosure of licon", 0.05),
    ("licon.8a", (), "enclosure", "poly enclosure of licon, one direction", 0.08),
    ("licon.11", (), "space", "diff licon to gate spacing", 0.055),
    ("licon.14", (), "space", "poly licon to diff spacing", 0.19),
    ("licon.4", (), "space", "diff licon to npc spacing", 0.09),
    ("licon.15", (), "enclosure", "npc enclosure of poly licon", 0.10),
    ("npc.1", (), "width", "npc width", 0.27),
    ("nsd.5a", (), "enclosure", "nsdm/psdm enclosure of diff/tap", 0.125),
    ("nsdm.2", (), "width", "nsdm width", 0.38),
    ("nsdm.1", (), "space", "nsdm spacing", 0.38),
    ("psdm.2", (), "width", "psdm width", 0.38),
    ("li.1", (), "width", "li1 width", 0.17),
    ("li.3", (), "space", "li1 spacing", 0.17),
    ("li.5", (), "enclosure", "li1 enclosure of licon, one direction", 0.08),
    ("li.6", (), "area", "li1 area", 0.0561),
    ("ct.1", ("ct.1_a",), "size", "mcon width (exact)", 0.17),
    ("ct.2", (), "space", "mcon spacing", 0.19),
    ("m1.1", ("met1.1",), "width", "met1 width", 0.14),
    ("m1.2", ("met1.2",), "space", "met1 spacing", 0.14),
    ("m1.4", ("met1.4", "791_m1.4"), "enclosure", "met1 enclosure of mcon", 0.03),
    ("m1.5", ("met1.5",), "enclosure", "met1 enclosure of mcon, one direction", 0.06),
    ("m1.6", ("met1.6",), "area", "met1 area", 0.083),
    ("via.1a", ("via.1a_a",), "size", "via width (exact)", 0.15),
    ("via.2", (), "space", "via spacing", 0.17),
    ("via.4a", (), "enclosure", "met1 enclosure of via", 0.055),
    ("via.5a", (), "enclosure", "met1 enclosure of via, one direction", 0.085),
    ("m2.1", ("met2.1",), "width", "met2 width", 0.14),
    ("m2.2", ("met2.2",), "space", "met2 spacing", 0.14),
    ("m2.4", ("met2.4",), "enclosure", "met2 enclosure of via", 0.055),
    ("m2.5", ("met2.5",), "enclosure", "met2 enclosure of via, one direction", 0.085),
    ("m2.6", ("met2.6",), "area", "met2 area", 0.0676),
    ("via2.1a", ("via2.1a_a",), "size", "via2 width (exact)", 0.2),
    ("via2.2", (), "space", "via2 spacing", 0.2),
    ("via2.4", (), "enclosure", "met2 enclosure of via2", 0.04),
    # the KLayout deck checks the one-direction met2 enclosure as 'via2.5'
    ("via2.4a", ("kl:via2.5",), "enclosure", "met2 enclosure of via2, one direction", 0.085),
    ("m3.1", ("met3.1",), "width", "met3 width", 0.3),
    ("m3.2", ("met3.2",), "space", "met3 spacing", 0.3),
    ("m3.4", ("met3.4",), "enclosure", "met3 enclosure of via2", 0.065),
    ("m3.6", ("met3.6",), "area", "met3 area", 0.24),
    ("hvtp.1", (), "width", "hvtp width", 0.38),
    ("lvtn.1a", (), "width", "lvtn width", 0.38),
]

_DECK_OUT = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"[^"]*?:\s*([0-9.]+)\s*um')


@lru_cache(maxsize=1)
def _klayout_values() -> dict[str, float]:
    p = kit_klayout_drc()
    out: dict[str, float] = {}
    if p.is_file():
        for m in _DECK_OUT.finditer(p.read_text()):
            out.setdefault(m.group(1), float(m.group(2)))
    return out


# position of the value token (after the keyword) per Magic rule keyword
_MAGIC_POS = {"width": 1, "spacing": 2, "surround": 2, "overhang": 2, "extend": 2, "area": 1}


@lru_cache(maxsize=1)
def _magic_values() -> dict[str, float]:
    p = kit_magic_tech()
    out: dict[str, float] = {}
    if not p.is_file():
        return out
    text = p.read_text()
    start = text.find("\ndrc\n")
    end = text.find("\nend", start)
    body = text[start:end].replace("\\\n", " ")
    for line in body.splitlines():
        tok = line.split()
        if not tok or tok[0] not in _MAGIC_POS:
            continue
        m = re.search(r'"[^"]*\(([^()]+)\)\s*"', line)
        if not m or not re.fullmatch(r"[A-Za-z0-9_/]+\.[0-9A-Za-z_]+", m.group(1).strip()):
            continue
        try:
            v = float(tok[_MAGIC_POS[tok[0]] + 1])
        except (IndexError, ValueError):
            continue
        v = v / 1e6 if tok[0] == "area" else v / 1000.0
        out.setdefault(m.group(1).strip(), v)
    return out


def _build_rules() -> dict[str, Rule]:
    kl, mg = _klayout_values(), _magic_values()
    rules = {}
    for name, aliases, kind, what, stated in _TABLE:
        kit, src = None, "stated"
        if any(":" in a for a in aliases):   # explicit per-file names only
            kl_names = [a[3:] for a in aliases if a.startswith("kl:")]
            mg_names = [a[3:] for a in aliases if a.startswith("mg:")]
        else:
            kl_names = mg_names = [name, *aliases]
        for n in kl_names:
            if n in kl:
                kit, src = kl[n], "klayout:" + kit_klayout_drc().name
                break
        if kit is None:
            for n in mg_names:
                if n in mg:
                    kit, src = mg[n], "magic:" + kit_magic_tech().name
                    break
        rules[name] = Rule(name, kind, what, stated, kit, src)
    return rules


RULES: dict[str, Rule] = _build_rules()


def rule(name: str) -> float:
    """Value (um, or um^2 for areas) of a rule, e.g. rule('poly.1a') -> 0.15."""
    return RULES[name].value


def rule_disagreements() -> list[str]:
    return [f"{r.name}: stated {r.stated} vs {r.source} {r.kit}"
            for r in RULES.values() if r.kit is not None and abs(r.kit - r.stated) > 1e-9]


GRID = 0.005  # manufacturing grid (um), x.1b 'OFFGRID' checks in sky130A_mr.drc

if __name__ == "__main__":  # print the tables
    for lay in USED:
        print(lay, LAYERS[lay])
    for r in RULES.values():
        print(f"{r.name:12s} {r.kind:10s} {r.value:<8g} {r.source:28s} {r.what}")
    print("disagreements:", rule_disagreements() or "none")
