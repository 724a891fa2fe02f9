"""Process kits known to gilcap, read from the TOML files beside this module."""

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130A", "ihp-sg13g2")

_here = Path(__file__).parent


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    tag: str
    devices: dict
    layers: dict
    labels: dict
    pins: dict
    rules: dict
    mim: dict
    switch: dict
    driver: dict
    primitives: dict
    raw: dict = field(repr=False, default_factory=dict)

    def layer(self, name):
        try:
            layer, datatype = self.layers[name]
        except KeyError:
            raise KitError(f"{self.name} has no layer {name!r}") from None
        return layer, datatype

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"{self.name} has no rule {name!r}") from None

    @property
    def root(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
        path = Path(pdk_root) / self.name
        if not path.is_dir():
            raise KitError(f"{self.name} is not installed under PDK_ROOT ({pdk_root})")
        return path


# tables that a kit file must hold: the Kit's own fields, then those that the generators read from raw
SECTIONS = ("devices", "layers", "labels", "pins", "rules", "mim", "switch", "driver", "primitives",
            "nmos", "nmos_mismatch", "guard_ring", "vias", "metals", "cap_array", "dac", "stack")
PAIRS = ("layers", "labels", "pins")


def load_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: use one of {', '.join(KITS)}")
    kit = read_kit(_here / f"{name}.toml")
    if kit.name != name:
        raise KitError(f"kit file {_here / f'{name}.toml'} names the kit {kit.name!r}, not {name!r}")
    return kit


def read_kit(path):
    """A kit from its TOML file, refused with the file's name where it cannot be read or lacks a table."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise KitError(f"cannot read kit file {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"kit file {path} is not valid TOML: {error}") from None

    for key in ("name", "tag"):
        if not isinstance(data.get(key), str):
            raise KitError(f"kit file {path} has no {key}")
    missing = [section for section in SECTIONS if not isinstance(data.get(section), dict)]
    if missing:
        raise KitError(f"kit file {path} lacks the table{'s' if len(missing) > 1 else ''} "
                       f"{', '.join(f'[{section}]' for section in missing)}")
    for section in PAIRS:
        for key, value in data[section].items():
            if not (isinstance(value, list) and len(value) == 2 and all(type(item) is int for item in value)):
                raise KitError(f"kit file {path}: {section}.{key} must be [layer, datatype], got {value!r}")

    return Kit(
        name=data["name"],
        tag=data["tag"],
        devices=data["devices"],
        layers={key: tuple(value) for key, value in data["layers"].items()},
        labels={key: tuple(value) for key, value in data["labels"].items()},
        pins={key: tuple(value) for key, value in data["pins"].items()},
        rules=data["rules"],
        mim=data["mim"],
        switch=data["switch"],
        driver=data["driver"],
        primitives=data["primitives"],
        raw=data,
    )


def kit_for_tag(tag):
    for name in KITS:
        kit = load_kit(name)
        if kit.tag == tag:
            return kit
    raise KitError(f"unknown kit tag {tag!r}: use one of sky130, sg13g2")


def main(argv=None):
    import sys

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "tag":
        print("usage: python -m gilcap.kits tag KIT", file=sys.stderr)
        return 2
    try:
        print(load_kit(argv[1]).tag)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0
