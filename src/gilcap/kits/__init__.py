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


def load_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: use one of {', '.join(KITS)}")
    data = tomllib.loads((_here / f"{name}.toml").read_text())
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
