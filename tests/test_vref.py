import re

import numpy as np
import pytest

from gilcap.dac.charge import ChargeError
from gilcap.dac.fit import FitError, fit_states, fit_weights
from gilcap.dac.ideal_spice import IdealSpiceError, render
from gilcap.dac.linearity import LinearityError, linearity
from gilcap.dac.model import from_reset, monte_carlo, sar_order
from gilcap.dac.paper import eq1, eq5
from gilcap.dac.terms import fit_terms, from_reset_runs
from gilcap.dac.topology import ProposedArray, TopologyError, check_vref

ARRAY = ProposedArray(4)
LEVELS = from_reset(ARRAY, vref=2.0)[0]


def measured():
    return {int(code): float(LEVELS[code]) for code in fit_states(4)}


# every public entry that takes VREF, with the error it raises
ENTRIES = {
    "from_reset": (lambda vref: from_reset(ARRAY, vref=vref), ChargeError),
    "sar_order": (lambda vref: sar_order(ARRAY, vref=vref), ChargeError),
    "monte_carlo": (lambda vref: monte_carlo(ARRAY, 0.01, 4, 1, vref), ChargeError),
    "linearity": (lambda vref: linearity(LEVELS, 4, vref), LinearityError),
    "fit_weights": (lambda vref: fit_weights(measured(), 4, vref), FitError),
    "fit_terms": (lambda vref: fit_terms(ARRAY, None, vref, from_reset_runs(ARRAY), list(LEVELS)), FitError),
    "ideal_spice": (lambda vref: render(ARRAY, [[1]], vref=vref), IdealSpiceError),
    "eq1": (lambda vref: eq1(3, 4, vref), TopologyError),
    "eq5": (lambda vref: eq5(3, 4, vref), TopologyError),
}


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("vref", ["1.8", None, [1.8], True, float("nan"), float("inf")])
def test_vref_that_is_not_a_number_fails_with_its_value(entry, vref):
    call, error = ENTRIES[entry]
    with pytest.raises(error, match=r"VREF must be a (positive|finite) number of volts, got " + re.escape(repr(vref))):
        call(vref)


@pytest.mark.parametrize("entry", ENTRIES)
@pytest.mark.parametrize("vref", [2.0, np.float64(2.0), np.float32(2.0), 2, np.int64(2)])
def test_vref_as_any_real_number_is_taken(entry, vref):
    call, _ = ENTRIES[entry]
    call(vref)


def test_the_model_gives_the_same_levels_for_numpy_and_plain_vref():
    assert np.array_equal(from_reset(ARRAY, vref=np.float64(1.8)), from_reset(ARRAY, vref=1.8))


@pytest.mark.parametrize("vref", [0.0, -1.0])
def test_positive_vref_where_asked(vref):
    with pytest.raises(TopologyError, match="positive"):
        check_vref(vref)
    assert check_vref(vref, positive=False) == vref
