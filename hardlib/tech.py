"""Row template, rule table and layer map."""

import os
import re
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TECH = ROOT / "tech"
KITS = {"ihp-sg13g2": "libs.tech/klayout/tech/sg13g2.lyp"}

# Layers the project draws or reads, by the kit's layer name and purpose
LAYERS_USED = [
    "Activ.drawing", "GatPoly.drawing", "NWell.drawing", "pSD.drawing",
    "ThickGateOx.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.pin",
    "Metal1.text", "Via1.drawing", "Metal2.drawing", "Metal2.pin", "Metal2.text",
    "Via2.drawing", "Metal3.drawing", "Metal3.pin", "Metal3.text",
    "DigiBnd.drawing", "prBoundary.boundary",
]


class TechError(Exception):
    """A tech file that is missing, unreadable or for another kit."""


def check_kit(kit):
    if kit not in KITS:
        raise TechError(f"unknown kit '{kit}': this library is drawn for {', '.join(KITS)}")
    return kit


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"{path}: file not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TechError(f"{path}: not valid TOML ({error})") from error


def number(table, key, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TechError(f"{path}: '{key}' must be a number, found {value!r}")
    return float(value)


def text(table, key, path, default=None):
    value = table.get(key, default)
    if not isinstance(value, str) or not value:
        raise TechError(f"{path}: '{key}' must be a non-empty string, found {value!r}")
    return value


class Rules:
    """Rule values in um, by the rule names of the kit's layout rules."""

    def __init__(self, values, sections, kit):
        self.values = values
        self.sections = sections
        self.kit = kit

    def __getitem__(self, name):
        if name not in self.values:
            raise TechError(f"rule '{name}' is not in the rule table")
        return self.values[name]

    def cite(self, name):
        return f"{name} ({self.sections[name]})"


def load_rules(path=TECH / "rules.toml", kit="ihp-sg13g2"):
    check_kit(kit)
    data = read_toml(path)
    if data.get("kit") != kit:
        raise TechError(f"{path}: rules are for kit '{data.get('kit')}', not '{kit}'")
    table = data.get("rule")
    if not isinstance(table, dict) or not table:
        raise TechError(f"{path}: no [rule.NAME] tables")
    values, sections = {}, {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise TechError(f"{path}: rule '{name}' is not a table")
        values[name] = number(entry, "value", f"{path} rule {name}")
        section = entry.get("section")
        if not isinstance(section, str) or not section:
            raise TechError(f"{path}: rule '{name}' has no section")
        sections[name] = section
    return Rules(values, sections, kit)


class Template:
    """The row in numbers."""

    def __init__(self, data, path):
        self.data = data
        self.kit = check_kit(data.get("kit", ""))
        site = self.table("site", path)
        rails = self.table("rails", path)
        tracks = self.table("tracks", path)
        well = self.table("well", path)
        device = self.table("device", path)
        tap = self.table("tap", path)
        self.dbu = number(data, "dbu_um", path)
        self.site_name = text(site, "name", f"{path} [site]")
        self.site_width = number(site, "width_um", f"{path} [site]")
        self.height = number(site, "height_um", f"{path} [site]")
        self.site_class = text(site, "class", f"{path} [site]", "CORE")
        self.site_symmetry = text(site, "symmetry", f"{path} [site]", "Y")
        self.rail_layer = text(rails, "layer", f"{path} [rails]", "Metal1")
        self.rail_width = number(rails, "width_um", f"{path} [rails]")
        self.rail_bottom = text(rails, "bottom", f"{path} [rails]", "VSS")
        self.rail_top = text(rails, "top", f"{path} [rails]", "VDD")
        self.metal1_pitch = number(tracks, "metal1_pitch_um", f"{path} [tracks]")
        self.metal1_offset = number(tracks, "metal1_offset_um", f"{path} [tracks]")
        self.metal2_pitch = number(tracks, "metal2_pitch_um", f"{path} [tracks]")
        self.metal2_offset = number(tracks, "metal2_offset_um", f"{path} [tracks]")
        self.nwell_bottom = number(well, "nwell_bottom_um", f"{path} [well]")
        self.psd_bottom = number(well, "psd_bottom_um", f"{path} [well]")
        self.cover = self.table("cover", path).get("layers")
        if not isinstance(self.cover, list) or not all(isinstance(name, str) and name for name in self.cover):
            raise TechError(f"{path} [cover]: 'layers' must be a list of layer names, found {self.cover!r}")
        self.tap_cell = text(tap, "cell", f"{path} [tap]")
        self.tap_pitch = number(tap, "pitch_um", f"{path} [tap]")
        self.nmos = text(device, "nmos", f"{path} [device]")
        self.pmos = text(device, "pmos", f"{path} [device]")
        self.gate_length = number(device, "gate_length_um", f"{path} [device]")
        for name, value in (("site width", self.site_width), ("row height", self.height),
                            ("rail width", self.rail_width), ("Metal1 pitch", self.metal1_pitch),
                            ("Metal2 pitch", self.metal2_pitch)):
            if value <= 0:
                raise TechError(f"{path}: {name} must be positive, found {value}")
        if not 0 < self.nwell_bottom < self.height:
            raise TechError(f"{path}: NWell bottom {self.nwell_bottom} um lies outside the row")

    def table(self, key, path):
        value = self.data.get(key)
        if not isinstance(value, dict):
            raise TechError(f"{path}: missing table [{key}]")
        return value


def load_template(path=TECH / "template.toml"):
    return Template(read_toml(path), path)


def load_layers(path=TECH / "layers.toml"):
    """Map 'Layer.purpose' to (GDS layer, datatype)."""
    data = read_toml(path)
    check_kit(data.get("kit", ""))
    table = data.get("layer")
    if not isinstance(table, dict):
        raise TechError(f"{path}: missing table [layer]")
    layers = {}
    for name, pair in table.items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(item, int) and not isinstance(item, bool) for item in pair)):
            raise TechError(f"{path}: layer '{name}' must be [layer, datatype], found {pair!r}")
        layers[name] = tuple(pair)
    missing = [name for name in LAYERS_USED if name not in layers]
    if missing:
        raise TechError(f"{path}: layers missing: {', '.join(missing)}")
    return layers


def read_kit_layers(kit, pdk_root=None):
    """Read the kit's own layer properties file into {'Layer.purpose': (layer, datatype)}."""
    check_kit(kit)
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    path = pdk_root / kit / KITS[kit]
    if not path.is_file():
        raise TechError(f"{path}: the kit's layer properties file is missing (is PDK_ROOT set?)")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TechError(f"{path}: not a readable layer properties file ({error})") from error
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise TechError(f"{path}: layer {name.strip()} has a garbled source '{source}'")
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return layers, path


def write_layers(kit, out, pdk_root=None):
    layers, source = read_kit_layers(kit, pdk_root)
    missing = [name for name in LAYERS_USED if name not in layers]
    if missing:
        raise TechError(f"{source}: layers missing: {', '.join(missing)}")
    lines = [
        "# Kit layers used by multivolt-hardlib",
        f"# Generated by hardlib/tech.py from the kit's {Path(source).name}; do not edit.",
        "",
        f'kit = "{kit}"',
        "",
        "[layer]",
    ]
    lines += [f'"{name}" = [{layers[name][0]}, {layers[name][1]}]' for name in LAYERS_USED]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Write tech/layers.toml from the kit's layer map")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--out", default=str(TECH / "layers.toml"))
    arguments = parser.parse_args()
    write_layers(arguments.kit, arguments.out)
    print(f"layers: wrote {arguments.out}")
