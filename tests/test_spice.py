# -----------------------------------------------------------------------------
# test_spice.py  model headers at resistor and capacitor corners
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from nevsize import fit, kit, predict, spice

ROOT = Path(__file__).parents[1]


@pytest.fixture(scope="module")
def library():
    return str(kit.kit().model_library)


def test_typical_passives_take_the_library_section(library):
    assert spice.header("ss", -40, library) == f".lib {library} ss\n.temp -40\n"
    assert spice.header("ss", -40, library, "typical", None).startswith(f".lib {library} ss\n")


def test_high_passives_are_put_together(library):
    text = spice.header("ss", -40, library, "high", "high")
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "parameters_cap_high.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and "res_high__cap_high__lin.spice" in text
    assert "parameters_cap_nom" not in text and text.endswith(".temp -40\n")


@pytest.mark.parametrize("res, cap, process", [("typical", "high", "tt"), ("huge", "huge", "tt"),
                                               ("high", "high", "ss_mm"), ("high", "high", "nokit")])
def test_unknown_passive_corner_fails(library, res, cap, process):
    with pytest.raises(spice.SpiceError):
        spice.header(process, 27, library, res, cap)


# The predictor's MIM at the high and low capacitor corners against an AC run
# of a size that the fit did not use.
@pytest.mark.parametrize("cap", ["high", "low", "typical"])
def test_mim_at_capacitor_corner_matches_ngspice(library, tmp_path, cap):
    deck = "\n".join([f"* mim at cap {cap}", spice.header("ss", 27, library, cap, cap).rstrip(),
                      "r0 0 top 1e9", "i0 0 top dc 0 ac 1",
                      "x0 top 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=15"])
    simulated = fit.impedances(deck, ["top"], tmp_path)[0]
    predicted = predict.mim(predict.data(str(ROOT / "tables")), 25, 15, cap)
    assert predicted == pytest.approx(simulated, rel=0.005)


def test_mim_corners_are_ordered():
    source = predict.data(str(ROOT / "tables"))
    low, typical, high = (predict.mim(source, 20, 20, cap) for cap in ("low", None, "high"))
    assert low < 0.92 * typical and high > 1.08 * typical


def test_unknown_capacitor_corner_fails():
    with pytest.raises(predict.PredictError):
        predict.mim(predict.data(str(ROOT / "tables")), 20, 20, "nominal")
