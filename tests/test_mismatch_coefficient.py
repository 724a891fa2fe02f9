import re

import pytest


def coefficient_in_model(kit):
    """The MIM Pelgrom coefficient in %·um, read from the model file that signoff loads."""
    source = kit.mim["mismatch_model"]
    text = (kit.root / source["file"]).read_text()
    name = re.escape(source["parameter"])
    if kit.tag == "sky130":
        # sw_mm_cmim = 4.700e-03, a fraction·um
        found = re.findall(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        values = {float(value) * 100 for value in found}
    else:
        # cap_carea_mm='agauss(1, 0.01, ...)', a fraction·um at one sigma
        found = re.findall(rf"\b{name}\s*=\s*'agauss\(\s*1\s*,\s*([-+0-9.eE]+)\s*,", text)
        values = {float(value) * 100 for value in found}
    if len(values) != 1:
        raise ValueError(f"{source['parameter']} is found {len(found)} times with values {values}")
    return values.pop()


def test_kit_coefficient_matches_signoff_model(kit):
    assert coefficient_in_model(kit) == pytest.approx(kit.mim["mismatch_pct_um"], rel=1e-9)
