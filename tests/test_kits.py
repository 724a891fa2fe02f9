import subprocess
import sys

import pytest

from gilcap.kits import KITS, KitError, load_kit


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
