"""The process kit, the template and the cell catalogue, read at run time."""

import json
import os
import re
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "template" / "slice.yaml"
CATALOGUE = ROOT / "cells" / "library.yaml"

RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"


class KitError(Exception):
    pass


class UniqueKeyLoader(yaml.SafeLoader):
    """PyYAML keeps the last of two equal keys without a word, so a second entry of a name would
    silently replace the first. This loader refuses it."""

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            # a merge key (<<) may be overridden by a key of its own mapping
            if key_node.tag == "tag:yaml.org,2002:merge":
                continue
            key = self.construct_object(key_node, deep=True)
            if key in seen:
                raise yaml.constructor.ConstructorError(None, None, f"duplicate key {key!r}", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep)


def load_yaml(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path} is missing")
    try:
        data = yaml.load(path.read_text(), Loader=UniqueKeyLoader)
    except yaml.YAMLError as error:
        raise KitError(f"{path} is not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise KitError(f"{path} is not a mapping")
    return data


PAIRS = (("ptap", "activ_y"), ("ptap", "psd_y"), ("ntap", "activ_y"), ("nwell", "y"), ("psd", "y"), ("metal2_band_y",),
         ("en_track", "y"))
NUMBERS = (("site", "width"), ("site", "height"), ("rails", "width"), ("rails", "vss_y"), ("rails", "vdd_y"),
           ("nwell", "side_overhang"), ("psd", "side_overhang"), ("en_track", "width"), ("data_track", "y"),
           ("data_track", "width"), ("z_strap", "y"), ("z_strap", "width"), ("slice_tap", "width"),
           ("slice_end", "width"))
TRACK_LAYERS = {"en_track": "Metal2", "data_track": "Metal2", "z_strap": "Metal3"}


def _entry(data, keys, path):
    node = data
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise KitError(f"{path}: no {'.'.join(keys)}")
        node = node[key]
    return node


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_template(path=TEMPLATE):
    """The template's numbers, checked for shape and against the kit it names."""
    data = load_yaml(path)
    if not isinstance(data.get("kit"), str) or not data["kit"]:
        raise KitError(f"{path}: no kit name")
    if not isinstance(_entry(data, ("site", "name"), path), str):
        raise KitError(f"{path}: site.name is not a name")
    for keys in NUMBERS:
        if not _number(_entry(data, keys, path)):
            raise KitError(f"{path}: {'.'.join(keys)} is not a number")
    for keys in PAIRS:
        pair = _entry(data, keys, path)
        if not (isinstance(pair, list) and len(pair) == 2 and all(map(_number, pair)) and pair[0] < pair[1]):
            raise KitError(f"{path}: {'.'.join(keys)} is not a rising pair of numbers")
    rails = data["rails"]
    if rails["vss_y"] != 0 or abs(rails["vdd_y"] - data["site"]["height"]) > 1e-9:
        raise KitError(f"{path}: rails must sit at y = 0 and at the site height")

    # Metal2 keeps one Metal2 space (Mn.b) from the rail edges, where the power grid drops its pads
    space = Kit(data["kit"]).rule("Mn_b")
    low = rails["vss_y"] + rails["width"] / 2 + space
    high = rails["vdd_y"] - rails["width"] / 2 - space
    band = data["metal2_band_y"]
    if band[0] < low - 1e-9 or band[1] > high + 1e-9:
        raise KitError(f"{path}: metal2_band_y {band} reaches within Mn.b of a rail (allowed {low:.3f} to {high:.3f})")
    _check_slice_tracks(data, path, band, space)
    _check_stacks(data, path)
    return data


def _check_stacks(data, path):
    """Each stack of the pitch deck names its slices by their template entries."""
    stacks = data.get("stacks")
    if not isinstance(stacks, dict) or not stacks:
        raise KitError(f"{path}: no stacks")
    for name, slices in stacks.items():
        if not isinstance(slices, list) or not slices:
            raise KitError(f"{path}: stacks.{name} is not a list of slices")
        unknown = [entry for entry in slices if entry not in data["slices"]]
        if unknown:
            raise KitError(f"{path}: stacks.{name} names {', '.join(map(str, unknown))}, which slices does not hold")


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def _check_slice_tracks(data, path, band, space):
    """Slice pitches and the tap and end widths on whole sites, the EN track on the Metal2 grid, and the
    tracks inside the band."""
    for name, layer in TRACK_LAYERS.items():
        if data[name].get("layer") != layer:
            raise KitError(f"{path}: {name}.layer must be {layer}")
    site = data["site"]["width"]
    slices = data.get("slices")
    if not isinstance(slices, dict) or not slices:
        raise KitError(f"{path}: no slices")
    for topology, entry in slices.items():
        for key in ("pitch", "en_x"):
            if not _number((entry or {}).get(key)):
                raise KitError(f"{path}: slices.{topology}.{key} is not a number")
        if entry["pitch"] <= 0 or not _on_grid(entry["pitch"], site):
            raise KitError(f"{path}: slices.{topology}.pitch {entry['pitch']} is not a whole number of {site} um sites")
        if not 0 < entry["en_x"] < entry["pitch"] or not _on_grid(entry["en_x"], site):
            raise KitError(f"{path}: slices.{topology}.en_x {entry['en_x']} is not a {site} um grid point inside the slice")
    for name in ("slice_tap", "slice_end"):
        width = data[name]["width"]
        if width <= 0 or not _on_grid(width, site):
            raise KitError(f"{path}: {name}.width {width} is not a whole number of {site} um sites")

    en_y = data["en_track"]["y"]
    data_low = data["data_track"]["y"] - data["data_track"]["width"] / 2
    data_high = data["data_track"]["y"] + data["data_track"]["width"] / 2
    for name, low, high in (("en_track", *en_y), ("data_track", data_low, data_high)):
        if low < band[0] - 1e-9 or high > band[1] + 1e-9:
            raise KitError(f"{path}: {name} from y {low:.3f} to {high:.3f} leaves metal2_band_y {band}")
    if en_y[1] + space > data_low + 1e-9:
        raise KitError(f"{path}: en_track ends within Mn.b of data_track")
    strap = data["z_strap"]
    if strap["y"] - strap["width"] / 2 < 0 or strap["y"] + strap["width"] / 2 > data["site"]["height"]:
        raise KitError(f"{path}: z_strap leaves the row")


def load_catalogue(path=CATALOGUE):
    catalogue = load_yaml(path)
    for name, cell in catalogue.items():
        if not isinstance(cell, dict) or cell.get("class") not in ("row", "block"):
            raise KitError(f"{path}: {name} needs class row or block")
        pins = cell.get("pins")
        # A physical cell (tap slice, end cap) may have no signal pins, but still lists them as {}
        if not isinstance(pins, dict) or not (pins or cell.get("physical") is True):
            raise KitError(f"{path}: {name} has no pins")
        for pin, direction in pins.items():
            if direction not in ("input", "output", "inout"):
                raise KitError(f"{path}: {name} pin {pin} has direction {direction!r}")
    return catalogue


class Kit:
    """Rule values and GDS layer numbers of the kit under PDK_ROOT."""

    def __init__(self, name, pdk_root=None):
        pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.root = Path(pdk_root) / name
        rules = self.root / RULES
        layers = self.root / LAYERS
        for path in (rules, layers):
            if not path.is_file():
                raise KitError(f"kit {name}: {path} is missing")
        self.rules = json.loads(rules.read_text())["drc_rules"]
        pattern = re.compile(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", re.S)
        self.layers = {m[1]: (int(m[2]), int(m[3])) for m in pattern.finditer(layers.read_text())}

    def rule(self, name):
        value = self.rules.get(name)
        if not isinstance(value, (int, float)):
            raise KitError(f"rule {name} is not in the kit's rule table")
        return float(value)

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"layer {name} is not in the kit's layer table")
        return self.layers[name]
