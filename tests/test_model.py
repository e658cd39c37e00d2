"""Residual offset model tests"""

import math

import pytest

from ducaz import model

# Round figures with distinct values, so that each term has its own known answer
BASE = {
    "period": 4e-6,
    "gain_null": 1e4,
    "alpha_main": 5.0,
    "alpha_null": 10.0,
    "gm_null": 40e-6,
    "cm_level": 300e-6,
    "cn_level": 100e-6,
    "cm_pedestal": -40e-6,
    "cn_pedestal": -60e-6,
    "charge_phi1": 8e-17,
    "charge_phi2": -2e-17,
    "cp": 10e-15,
    "shift_main": 0.0,
    "shift_null": 0.0,
}


def with_values(**changes):
    values = dict(BASE)
    values.update(changes)
    return values


def write(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    return path


# Known answers

def test_finite_gain_term():
    assert model.finite_gain_term(BASE) == pytest.approx((300e-6 - 100e-6) / 1e4)


def test_finite_gain_term_with_shifts():
    p = with_values(shift_main=1e-3, shift_null=0.5e-3)
    assert model.finite_gain_term(p) == pytest.approx((300e-6 + 5e-3 - 100e-6 - 5e-3) / 1e4)


def test_injection_term():
    assert model.injection_term(BASE) == pytest.approx(-60e-6 / 10 + 40e-6 / 10)


def test_charge_sharing_term():
    half = 2e-6
    expected = 8e-17 / (40e-6 * half) + 2e-17 / (2 * 40e-6 * half)
    assert model.charge_sharing_term(BASE) == pytest.approx(expected)


def test_charge_sharing_follows_the_level_change():
    p = with_values(shift_null=1e-3)
    change = -10e-3
    half = 2e-6
    expected = (8e-17 + 10e-15 * change) / (40e-6 * half) - (-2e-17 - 10e-15 * change) / (2 * 40e-6 * half)
    assert model.charge_sharing_term(p) == pytest.approx(expected)


def test_residual_is_the_sum_through_the_noise_gain():
    parts = model.terms(BASE)
    total = model.finite_gain_term(BASE) + model.injection_term(BASE) + model.charge_sharing_term(BASE)
    assert parts["residual"] == pytest.approx(-21 / 20 * total)
    assert model.residual(BASE) == pytest.approx(parts["residual"])


# A sign swap or a factor of 2 moves the answer

def test_sign_of_the_pedestal_counts():
    swapped = with_values(cn_pedestal=60e-6)
    assert model.residual(swapped) - model.residual(BASE) == pytest.approx(-21 / 20 * 120e-6 / 10)


def test_sign_of_the_shift_counts():
    up = model.residual(with_values(shift_main=1e-3))
    down = model.residual(with_values(shift_main=-1e-3))
    assert up != pytest.approx(down)
    assert up - model.residual(BASE) == pytest.approx(model.residual(BASE) - down)


def test_doubled_cp_doubles_its_share():
    p = with_values(shift_null=1e-3)
    once = model.charge_sharing_term(p) - model.charge_sharing_term(with_values(shift_null=1e-3, cp=0.0))
    twice = model.charge_sharing_term(with_values(shift_null=1e-3, cp=20e-15)) - model.charge_sharing_term(with_values(shift_null=1e-3, cp=0.0))
    assert twice == pytest.approx(2 * once)


def test_doubled_null_gain_halves_its_term():
    assert model.finite_gain_term(with_values(gain_null=2e4)) == pytest.approx(model.finite_gain_term(BASE) / 2)


def test_agreement_band():
    assert model.agreement(12e-6, 10e-6) == pytest.approx(2e-6 / 3e-6)
    assert model.agreement(60e-6, 50e-6) == pytest.approx(1.0)
    assert model.agreement(-10e-6, 10e-6) > 1


# Noise

def test_noise_phase1_is_the_main_amplifier():
    p = {"frequency": 1e3, "noise_main": 100e-9, "noise_null": 50e-9, "noise_network": 20e-9,
         "alpha_main": 5.0, "gm_null": 33e-6, "hold_c": 6e-12}
    assert model.input_noise(p, 1) == pytest.approx(math.hypot(21 / 20 * 100e-9, 20e-9))


def test_noise_phase2_tends_to_the_null_amplifier():
    p = {"frequency": 1e3, "noise_main": 100e-9, "noise_null": 50e-9, "noise_network": 0.0,
         "alpha_main": 5.0, "gm_null": 33e-6, "hold_c": 6e-12}
    path = 33e-6 / (2 * math.pi * 1e3 * 6e-12) / 5
    expected = 21 / 20 * math.hypot(100e-9, path * 50e-9) / (1 + path)
    assert model.input_noise(p, 2) == pytest.approx(expected)
    assert model.input_noise(p, 2) == pytest.approx(21 / 20 * 50e-9, rel=0.02)


def test_noise_has_two_phases():
    with pytest.raises(model.ModelError):
        model.input_noise({}, 3)


# Parameter files

def test_reads_a_parameter_file(tmp_path):
    text = "# figures\n" + "".join(f"{name} = {value!r}\n" for name, value in BASE.items())
    assert model.read_parameters(write(tmp_path, text)) == BASE


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_parameters(tmp_path / "absent.txt")


def test_missing_parameter_fails_clearly(tmp_path):
    text = "".join(f"{name} = {value!r}\n" for name, value in BASE.items() if name != "cp")
    with pytest.raises(model.ModelError, match="missing cp"):
        model.read_parameters(write(tmp_path, text))


def test_garbled_value_fails_clearly(tmp_path):
    text = "".join(f"{name} = {value!r}\n" for name, value in BASE.items()).replace("cp = 1e-14", "cp = 1e-14f")
    with pytest.raises(model.ModelError, match="cp is not a number"):
        model.read_parameters(write(tmp_path, text))


def test_garbled_line_fails_clearly(tmp_path):
    text = "".join(f"{name} = {value!r}\n" for name, value in BASE.items()) + "alpha_main 5\n"
    with pytest.raises(model.ModelError, match="expected name = value"):
        model.read_parameters(write(tmp_path, text))


def test_command_line_exits_2_on_a_bad_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["model", str(write(tmp_path, "period = x\n"))])
    with pytest.raises(SystemExit) as stop:
        model.main()
    assert stop.value.code == 2
    assert "period is not a number" in capsys.readouterr().err
