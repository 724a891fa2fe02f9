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
