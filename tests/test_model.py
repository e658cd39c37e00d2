"""Residual offset model tests"""

import math

import pytest

from ducaz import model

# Round figures with distinct values, so that each term has its own known answer.
# Cn + Cp is 6 pF, and the self-zero and correction loops have 1.8 us after the steps.
BASE = {
    "period": 4e-6,
    "gain_null": 1e4,
    "alpha_main": 5.0,
    "alpha_null": 10.0,
    "gm_null": 30e-6,
    "hold_c": 5.99e-12,
    "cp": 10e-15,
    "cm_level": 300e-6,
    "cn_level": 100e-6,
    "cn1_open": 150e-6,
    "cn2_open": 160e-6,
    "cn1_close": -300e-6,
    "cn1_hold": 0.0,
    "cm1_open": 120e-6,
    "cm2_open": 150e-6,
    "cm1_close": -420e-6,
    "cm1_hold": 0.0,
    "step_time": 0.2e-6,
    "loop_time": 0.25e-6,
    "inp_charge": 0.06e-15,
    "inn_charge": -0.06e-15,
    "z_inp": 1e4,
    "z_inn": 1e4,
    "shift_main": 0.0,
    "shift_null": 0.0,
}

REFER = -21 / 20


def with_values(**changes):
    values = dict(BASE)
    values.update(changes)
    return values


def write(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    return path


# The reference paper's own figures

def decibels(gain_db):
    return 10 ** (gain_db / 20)


def test_equation_3_with_the_papers_gains():
    # "A High Precision CMOS Opamp Suitable for ISFET Readout", section 5.2, Table 1:
    # main 81.4 and 65.6 dB, null 79.6 and 71.2 dB (primary and auxiliary inputs).
    # Section 5.3 sets every offset to 5 mV; equation (3) of section 3 then gives 5.65 uV.
    gains = (decibels(81.4), decibels(65.6), decibels(79.6), decibels(71.2))
    exact = model.dual_input_offset(5e-3, 5e-3, 5e-3, 5e-3, gains)
    approximate = model.dual_input_offset_approximation(5e-3, 5e-3, 5e-3, 5e-3, gains)
    assert exact == pytest.approx(5.648e-6, rel=1e-3)
    assert approximate == pytest.approx(5.653e-6, rel=1e-3)


def test_equation_3_weights_each_offset_by_its_alpha():
    gains = (decibels(81.4), decibels(65.6), decibels(79.6), decibels(71.2))
    main_only = model.dual_input_offset_approximation(5e-3, 0.0, 0.0, 0.0, gains)
    null_only = model.dual_input_offset_approximation(0.0, 0.0, 5e-3, 0.0, gains)
    assert main_only == pytest.approx(5e-3 * 6.166 / 9549.9, rel=1e-3)
    assert null_only == pytest.approx(5e-3 * 2.630 / 9549.9, rel=1e-3)


# Loop settling

def test_self_zero_time():
    # 6 pF over gm_n / alpha_n = 3 uS, and the null's output conductance of gm_n / A_n,p
    assert model.self_zero_time(BASE) == pytest.approx(6e-12 / (3e-6 + 3e-9))


def test_cn1_remainder():
    # q = exp(-1.8 / 1.998) = 0.40622, s_n = 150 - 300 uV
    assert model.cn1_remainder(BASE) == pytest.approx(0.684080 * -150e-6, rel=1e-5)


def test_cm1_remainder():
    assert model.cm1_remainder(BASE) == pytest.approx(-24.8534e-6, rel=1e-5)


def test_cm1_remainder_without_the_loops_delay_is_first_order():
    # tau = alpha_m (Cm + Cp) / gm_n = 1 us, q = exp(-1.8)
    quick = with_values(loop_time=1e-12)
    left = math.exp(-1.8)
    assert model.cm1_remainder(quick) == pytest.approx(left / (1 - left) * -300e-6, rel=1e-4)


def test_exponential_of_a_rotation():
    (c11, c12), (c21, c22) = model.exponential(((0.0, 1.0), (-1.0, 0.0)), 1.0)
    assert (c11, c12, c21, c22) == pytest.approx((math.cos(1), math.sin(1), -math.sin(1), math.cos(1)))


def test_exponential_of_a_double_eigenvalue():
    (c11, c12), (c21, c22) = model.exponential(((-2.0, 1.0), (0.0, -2.0)), 1.0)
    assert (c11, c12, c21, c22) == pytest.approx((math.exp(-2), math.exp(-2), 0.0, math.exp(-2)))


# Terms, each known in both phases

def test_finite_gain_term():
    assert model.finite_gain_term(BASE) == pytest.approx((20e-9, 20e-9))


def test_finite_gain_term_with_shifts():
    p = with_values(shift_main=1e-3, shift_null=0.5e-3)
    error = (300e-6 + 5e-3 - 100e-6 - 5e-3) / 1e4
    assert model.finite_gain_term(p) == pytest.approx((error, error))


def test_cn_pedestal_term():
    assert model.cn_pedestal_term(BASE) == pytest.approx((-1e-6, -1e-6))


def test_cn1_remainder_term():
    error = 0.684080 * -150e-6 / 10
    assert model.cn1_remainder_term(BASE) == pytest.approx((error, error), rel=1e-5)


def test_cm_pedestal_term_is_phase_1_only():
    assert model.cm_pedestal_term(BASE) == pytest.approx((6e-6, 0.0))


def test_cm1_remainder_term_is_phase_1_only():
    assert model.cm1_remainder_term(BASE) == pytest.approx((24.8534e-6 / 5, 0.0), rel=1e-5)


def test_cm1_charge_term():
    # 6 pF times 300 uV over 30 uS times 2 us
    assert model.cm1_charge_term(BASE) == pytest.approx((0.0, 30e-6))


def test_input_switch_term():
    # 10 kOhm times 0.12 fC over 4 us, through the noise gain
    assert model.input_switch_term(BASE) == pytest.approx(REFER * 0.3e-6)


def test_input_switch_term_sign():
    swapped = with_values(inp_charge=-0.06e-15, inn_charge=0.06e-15)
    assert model.input_switch_term(swapped) == pytest.approx(-REFER * 0.3e-6)


# Cp and the level change that a shift brings

def test_sharing_follows_the_level_change():
    # 10 fF times -10 mV over 6 pF
    p = with_values(shift_null=1e-3)
    assert model.sharing(p) == pytest.approx(-16.6667e-6, rel=1e-5)
    assert model.cn1_step(p) == pytest.approx(-150e-6 - 16.6667e-6, rel=1e-5)
    assert model.cm1_step(p) == pytest.approx(-300e-6 + 16.6667e-6, rel=1e-5)


def test_main_shift_moves_the_steps_the_other_way():
    p = with_values(shift_main=1e-3)
    assert model.sharing(p) == pytest.approx(+8.3333e-6, rel=1e-5)


def test_doubled_cp_doubles_the_sharing():
    once = model.sharing(with_values(shift_null=1e-3))
    twice = model.sharing(with_values(shift_null=1e-3, cp=20e-15, hold_c=5.98e-12))
    assert twice == pytest.approx(2 * once)


def test_cp_adds_to_the_charge_returned():
    without = model.cm1_charge_term(with_values(cp=0.0, hold_c=6e-12))[1]
    assert model.cm1_charge_term(with_values(cp=20e-15, hold_c=6e-12))[1] == pytest.approx(without * 6.02 / 6)


# Sums

def test_phase_errors_are_the_sums_of_the_terms():
    phase1, phase2 = model.phase_errors(BASE)
    first = 20e-9 - 1e-6 - 10.26120e-6 + 6e-6 + 4.97068e-6
    second = 20e-9 - 1e-6 - 10.26120e-6 + 30e-6
    assert phase1 == pytest.approx(first, abs=1e-11)
    assert phase2 == pytest.approx(second, abs=1e-11)


def test_residual_is_the_period_average_through_the_noise_gain():
    phase1, phase2 = model.phase_errors(BASE)
    parts = model.terms(BASE)
    assert parts["phase1"] == pytest.approx(REFER * phase1)
    assert parts["phase2"] == pytest.approx(REFER * phase2)
    assert parts["residual"] == pytest.approx(REFER * (phase1 + phase2) / 2 + REFER * 0.3e-6)
    assert model.residual(BASE) == pytest.approx(parts["residual"])
    assert sum(parts[name] for name in model.TERMS) + parts["input_switches"] == pytest.approx(parts["residual"])


# A sign swap or a factor of 2 moves the answer

def test_sign_of_the_pedestal_counts():
    swapped = with_values(cn1_open=160e-6, cn2_open=150e-6)
    change = model.residual(swapped) - model.residual(BASE)
    assert change == pytest.approx(REFER * 2e-6 + REFER * 0.684080 * 10e-6 / 10, rel=1e-4)


def test_sign_of_the_shift_counts():
    up = model.residual(with_values(shift_main=1e-3))
    down = model.residual(with_values(shift_main=-1e-3))
    assert up != pytest.approx(down)
    assert up - model.residual(BASE) == pytest.approx(model.residual(BASE) - down, rel=1e-3)


def test_doubled_null_gain_halves_its_term():
    assert model.finite_gain_term(with_values(gain_null=2e4))[0] == pytest.approx(model.finite_gain_term(BASE)[0] / 2)


def test_agreement_band():
    assert model.agreement(12e-6, 10e-6) == pytest.approx(2e-6 / 3e-6)
    assert model.agreement(60e-6, 50e-6) == pytest.approx(1.0)
    assert model.agreement(-10e-6, 10e-6) > 1


def test_change_error():
    assert model.change_error(33e-6, 30e-6) == pytest.approx(0.5)
    assert model.change_error(-30e-6, 30e-6) == pytest.approx(10.0)
    assert model.change_error(24e-6, 30e-6) == pytest.approx(1.0)


def test_change_error_needs_a_change():
    with pytest.raises(model.ModelError):
        model.change_error(1e-6, 0.0)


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
