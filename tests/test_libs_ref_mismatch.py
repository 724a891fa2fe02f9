import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import libs_ref_mismatch as libs_ref  # noqa: E402
from gilcap.dac.linearity import linearity  # noqa: E402
from gilcap.dac.terms import from_reset_runs, sequences  # noqa: E402
from gilcap.dac.topology import TOP, V1, ProposedArray  # noqa: E402

WEIGHTS = Path(__file__).parent / "cases" / "libs_ref" / "weights_tt.csv"


def test_no_mismatch_gives_the_run_s_own_linearity():
    weights = libs_ref.read_weights(WEIGHTS)
    result = libs_ref.study(weights, 0.0, 3, seed=1)
    array = ProposedArray(8)
    values = {name: weights[name] for name in libs_ref.GROUPS + list(libs_ref.PARASITICS)}
    c0 = weights["C0"]
    levels = sequences(array, values, 1.0, from_reset_runs(array), {TOP: weights["q_top"] / c0,
                                                                    V1: weights["q_v1"] / c0})[0, :, 0]
    assert result["dnl"] == pytest.approx(abs(float(linearity(levels, 8, 1.0).dnl_worst)), abs=1e-9)
    assert result["missing"] == 0


def test_monte_carlo_sigma_against_the_closed_form():
    # the worst step's DNL sigma from 2000 samples lies within 10 % of the closed form, a factor of
    # two or a swapped step would not
    result = libs_ref.study(libs_ref.read_weights(WEIGHTS), 0.0056, 2000, seed=1)
    assert result["dnl_sigma"] == pytest.approx(result["closed_form_dnl_sigma"], rel=0.1)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("q_v1,", "q_v2,"), "lacks q_v1"),
    (lambda text: text.replace("C7,", "C7,x"), "unparsed"),
    (lambda text: text.replace(",C0\nC6", ",fF\nC6"), "not C0"),
    (lambda text: text + "CT,1,C0\n", "twice"),
    (lambda text: text.replace("C0,53.04485543,fF", "C0,nan,fF"), "finite"),
])
def test_garbled_weights_fail(tmp_path, change, message):
    path = tmp_path / "weights.csv"
    path.write_text(change(WEIGHTS.read_text()))
    with pytest.raises(libs_ref.StudyError, match=message):
        libs_ref.read_weights(path)


def test_missing_weights_or_a_negative_coefficient_fail(tmp_path, capsys):
    with pytest.raises(libs_ref.StudyError, match="no weights"):
        libs_ref.read_weights(tmp_path / "none.csv")
    assert libs_ref.main([str(WEIGHTS), "--coefficient", "-1", "--samples", "3"]) == 1
    assert "coefficient" in capsys.readouterr().err


def test_c_t_plates_parasitic_is_read_where_given_and_zero_before(tmp_path):
    assert libs_ref.read_weights(WEIGHTS)["P_CT"] == 0.0
    given = tmp_path / "weights.csv"
    given.write_text(WEIGHTS.read_text() + "P_CT,0.25,C0\n")
    assert libs_ref.read_weights(given)["P_CT"] == 0.25
    given.write_text(WEIGHTS.read_text() + "P_CT,0.25,fF\n")
    with pytest.raises(libs_ref.StudyError, match="P_CT is in fF"):
        libs_ref.read_weights(given)
