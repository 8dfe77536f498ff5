from pathlib import Path

import numpy as np
import pytest

from firdac import loop

ROOT = Path(__file__).resolve().parent.parent


def test_ntf_has_its_out_of_band_gain():
    denominator = loop.synthesize_ntf(2, 128, 1.7)
    assert 4.0 / abs(np.polyval(denominator, -1.0)) == pytest.approx(1.7, rel=1e-6)


def test_sampled_paths_match_the_prototype_loop():
    denominator, fit, _, _ = loop.design()
    length = 40
    paths = loop.path_matrix(length)
    response = paths @ fit.vector()
    target = loop.target_response(denominator, length)
    assert np.allclose(response[1:], target[1:], atol=1e-9)


def test_nominal_poles_are_the_ntf_poles():
    denominator, fit, _, _ = loop.design()
    assert loop.largest_pole(fit, 1.0) == pytest.approx(max(abs(np.roots(denominator))), rel=1e-6)


def test_input_feedforward_cancels_the_compensating_dc():
    _, _, model, _ = loop.design()
    assert model.rff == pytest.approx(np.sum(model.comp))
    _, y1, _ = loop.simulate(model, np.full(600, 0.5))
    assert abs(np.mean(y1[300:])) < 0.01


@pytest.mark.parametrize("level", [0.5, -0.5, 0.1])
def test_ideal_loop_tracks_dc(level):
    _, _, model, _ = loop.design()
    bits, _, _ = loop.simulate(model, np.full(2000, level))
    assert np.mean(bits[400:]) == pytest.approx(level, abs=0.01)


def test_component_values_follow_the_loop():
    _, _, model, _ = loop.design()
    values = loop.components(model, loop.C1, loop.C2)
    assert values["Rff"] == pytest.approx(loop.RU, rel=1e-6)
    assert values["Rcomp"][0] < values["Rcomp"][1]
    assert values["comp_sign"][-1] == 0


def test_default_start_is_the_reset_word_of_the_shift_register():
    # rtl/firdac_sr.sv loads 1010_1010_1010, so q[0] = 0 and q[1] = 1
    _, _, model, _ = loop.design()
    level = np.full(40, 0.5)
    default, _, _ = loop.simulate(model, level)
    explicit, _, _ = loop.simulate(model, level, start=[-1.0, 1.0] * 6)
    swapped, _, _ = loop.simulate(model, level, start=[1.0, -1.0] * 6)
    assert np.array_equal(default, explicit)
    assert not np.array_equal(default, swapped)
    reset_word = (ROOT / "rtl" / "firdac_sr.sv").read_text()
    assert "12'b1010_1010_1010" in reset_word
