import re
import subprocess
import sys
from pathlib import Path

import pytest

import gilcap.kits
from gilcap.kits import KITS, KitError, load_kit, read_kit


def test_unknown_kit_names_the_two_kits():
    with pytest.raises(KitError) as error:
        load_kit("nokit")
    assert "sky130A" in str(error.value) and "ihp-sg13g2" in str(error.value)


def test_cli_refuses_unknown_kit():
    result = subprocess.run([sys.executable, "-m", "gilcap.build", "gds", "nokit", "unused"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "sky130A" in result.stderr and "ihp-sg13g2" in result.stderr


@pytest.mark.parametrize("name", KITS)
def test_kit_data_is_complete(name):
    kit = load_kit(name)
    for metal in (kit.mim["bottom"], kit.mim["top"]):
        kit.layer(metal)
        assert metal in kit.labels and metal in kit.pins
    for device in ("nmos", "pmos", "mim"):
        assert kit.devices[device]
    with pytest.raises(KitError):
        kit.layer("nolayer")
    with pytest.raises(KitError):
        kit.rule("norule")


CASES = Path(__file__).resolve().parent / "cases" / "kits"
KIT_FILES = Path(gilcap.kits.__file__).parent


def without_table(text, table):
    """A kit file's text with one table and its lines left out."""
    kept = []
    skipping = False
    for line in text.splitlines():
        if line.startswith("["):
            skipping = line.strip() == f"[{table}]"
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def test_garbled_kit_file_fails_with_its_name():
    path = CASES / "garbled.toml"
    with pytest.raises(KitError, match=f"kit file {re.escape(str(path))} is not valid TOML"):
        read_kit(path)


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("table", ["mim", "layers", "dac", "stack"])
def test_kit_file_without_a_table_fails_with_its_name(tmp_path, name, table):
    path = tmp_path / f"{name}.toml"
    path.write_text(without_table((KIT_FILES / f"{name}.toml").read_text(), table))
    with pytest.raises(KitError, match=f"kit file {re.escape(str(path))} lacks the table \\[{table}\\]$"):
        read_kit(path)


def test_kit_file_without_two_tables_names_both(tmp_path):
    path = tmp_path / "sky130A.toml"
    text = (KIT_FILES / "sky130A.toml").read_text()
    path.write_text(without_table(without_table(text, "mim"), "driver"))
    with pytest.raises(KitError, match=r"lacks the tables \[mim\], \[driver\]"):
        read_kit(path)


@pytest.mark.parametrize("value", ["5", "[5]", "[5, 0, 1]", '["5", 0]', "[5.0, 0]"])
def test_layer_that_is_not_a_pair_fails_with_its_name(tmp_path, value):
    text = (KIT_FILES / "sky130A.toml").read_text()
    path = tmp_path / "sky130A.toml"
    path.write_text(text.replace("[layers]\n", f"[layers]\nbroken = {value}\n", 1))
    with pytest.raises(KitError, match=f"kit file {re.escape(str(path))}: layers.broken must be \\[layer, datatype\\]"):
        read_kit(path)


def test_missing_kit_file_fails_with_its_name(tmp_path):
    path = tmp_path / "nokit.toml"
    with pytest.raises(KitError, match=f"cannot read kit file {re.escape(str(path))}"):
        read_kit(path)


def test_kit_file_without_its_name_fails(tmp_path):
    path = tmp_path / "sky130A.toml"
    path.write_text((KIT_FILES / "sky130A.toml").read_text().replace('name = "sky130A"\n', "", 1))
    with pytest.raises(KitError, match=f"kit file {re.escape(str(path))} has no name"):
        read_kit(path)


@pytest.mark.parametrize("name", KITS)
def test_both_kit_files_read_whole(name):
    assert read_kit(KIT_FILES / f"{name}.toml") == load_kit(name)


def test_kit_file_that_names_another_kit_fails(tmp_path, monkeypatch):
    text = (KIT_FILES / "sky130A.toml").read_text().replace('name = "sky130A"', 'name = "ihp-sg13g2"', 1)
    (tmp_path / "sky130A.toml").write_text(text)
    monkeypatch.setattr(gilcap.kits, "_here", tmp_path)
    with pytest.raises(KitError, match="names the kit 'ihp-sg13g2', not 'sky130A'"):
        load_kit("sky130A")
