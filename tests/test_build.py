from gilcap.build import cells, primitives, sizes

from conftest import parse_subckt


def test_every_view_is_named_as_its_cell(kit):
    names = [name for name, _, _ in cells(kit)]
    assert len(names) == len(set(names))
    for name, draw, schematic in sizes(kit):
        assert draw().name == name
        assert parse_subckt(schematic())[0] == name


def test_sizes_configuration_lists_every_end(kit):
    import tomllib
    from pathlib import Path

    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / f"sizes_{kit.tag}.toml").read_text())
    assert config["library"]["cells"] == [name for name, _, _ in sizes(kit)]
    primitive_names = {name for name, _, _ in primitives(kit)}
    assert not primitive_names & set(config["library"]["cells"])


def test_widest_cells_hold_the_widest_finger_of_their_generator(kit):
    widest = {"gilcap_switch_widest": kit.switch["w_max"], "gilcap_driver_widest": kit.switch["w_max"],
              "gilcap_diffpair_widest": kit.raw["nmos"]["w_max"], "gilcap_mirror_widest": kit.raw["nmos"]["w_max"]}
    found = {name: schematic for name, _, schematic in sizes(kit) if name in widest}
    assert set(found) == set(widest)
    for name, schematic in found.items():
        _, _, devices = parse_subckt(schematic())
        fingers = [float(params["w"].removesuffix("u")) for _, _, _, params in devices]
        assert max(fingers) == widest[name], name
