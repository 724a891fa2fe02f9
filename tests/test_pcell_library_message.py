import importlib.util
import re
import subprocess
import sys
from pathlib import Path

README = Path(__file__).resolve().parents[1] / "README.md"
MESSAGE = "Python package 'psutil' not found!"


def readme_cells():
    """The README's Python example that draws an SG13G2 switch and array."""
    blocks = re.findall(r"```python\n(.*?)```", README.read_text(), re.S)
    found = [block for block in blocks if 'load_kit("ihp-sg13g2")' in block and "gilcap_switch(" in block]
    assert len(found) == 1, "the README has no single example that draws SG13G2 cells"
    return found[0]


def test_the_kit_library_warns_once_a_process(tmp_path):
    code = readme_cells() + "\nprint('drawn')\n"
    result = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "switch.gds").is_file() and (tmp_path / "array.gds").is_file()

    # the kit's library prints nothing about psutil where psutil is installed
    expected = 0 if importlib.util.find_spec("psutil") else 1
    output = result.stdout + result.stderr
    assert output.count(MESSAGE) == expected, output
    assert result.stdout.rstrip().endswith("drawn")

