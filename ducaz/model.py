"""Residual offset and noise model of the Ducaz auto-zero amplifier."""

import argparse
import cmath
import math
import sys

GAIN = 20

# Parameters in SI units, and what each one is
PARAMETERS = {
    "period": "clock period (s)",
    "gain_null": "DC gain of the null amplifier's primary input, A_n,p",
    "alpha_main": "primary over auxiliary gain of the main amplifier, alpha_m",
    "alpha_null": "primary over auxiliary gain of the null amplifier, alpha_n",
    "gm_null": "transconductance of the null amplifier's primary pair (S)",
    "hold_c": "hold capacitance, each of Cm1, Cm2, Cn1 and Cn2 (F)",
    "cp": "capacitance of the null output node, switches and wiring included (F)",
    "cm_level": "V(Cm1) - V(Cm2) at the end of phase 2 (V)",
    "cn_level": "V(Cn1) - V(Cn2) at the end of phase 1 (V)",
    "cn1_open": "step of V(Cn1) as S3 opens (V)",
    "cn2_open": "step of V(Cn2) as S4 opens (V)",
    "cn1_close": "step of V(Cn1) as S3 closes, read step_time after the clock edge (V)",
    "cn1_hold": "drift of V(Cn1) while S3 is open (V)",
    "cm1_open": "step of V(Cm1) as S5 opens (V)",
    "cm2_open": "step of V(Cm2) as S6 opens (V)",
    "cm1_close": "step of V(Cm1) as S5 closes, read step_time after the clock edge (V)",
    "cm1_hold": "drift of V(Cm1) while S5 is open (V)",
    "step_time": "time from a clock edge to where the steps of its switches are read (s)",
    "loop_time": "time constant of the gain-20 loop with the main amplifier's correction held (s)",
    "inp_charge": "charge into the core at INP over a clock period (C)",
    "inn_charge": "charge into the core at INN over a clock period (C)",
    "z_inp": "source impedance of the gain network at INP (Ohm)",
    "z_inn": "source impedance of the gain network at INN (Ohm)",
    "shift_main": "change of the main amplifier's input offset from a threshold shift (V)",
    "shift_null": "change of the null amplifier's input offset from a threshold shift (V)",
}

NOISE_PARAMETERS = {
    "frequency": "noise frequency (Hz)",
    "noise_main": "input noise of the main amplifier (V/rtHz)",
    "noise_null": "input noise of the null amplifier (V/rtHz)",
    "noise_network": "gain network noise referred to SENSP - SENSN (V/rtHz)",
    "alpha_main": PARAMETERS["alpha_main"],
    "gm_null": PARAMETERS["gm_null"],
    "hold_c": "hold capacitance (F)",
}

TERMS = ("finite_gain", "cn_pedestal", "cn1_remainder", "cm_pedestal", "cm1_remainder", "cm1_charge")


class ModelError(Exception):
    """A parameter file that is missing, garbled or incomplete."""


def read_parameters(path, required=PARAMETERS):
    """Read "name = value" lines, with # comments, and check that every required name is there."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error.strerror}") from error

    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ModelError(f"{path}:{number}: expected name = value, found {line.strip()!r}")
        try:
            number_value = float(value)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {name} is not a number ({value.strip()!r})") from error
        if not math.isfinite(number_value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        values[name] = number_value

    missing = [name for name in required if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return values


# The dual-input offset equation of the reference paper

def dual_input_offset(main_primary, main_aux, null_primary, null_aux, gains):
    """Equation (3) in full, with gains = (A_m,p, A_m,a, A_n,p, A_n,a)."""
    a_mp, a_ma, a_np, a_na = gains
    numerator = main_primary * a_mp / a_ma + main_aux + (null_primary * a_np + null_aux * a_na) / (1 + a_na)
    return numerator / (1 / a_ma + a_mp / a_ma + a_np)


def dual_input_offset_approximation(main_primary, main_aux, null_primary, null_aux, gains):
    """Equation (3), the approximation for large gains."""
    a_mp, a_ma, a_np, a_na = gains
    return (main_primary * a_mp / a_ma + main_aux + null_primary * a_np / a_na + null_aux) / a_np


# Levels and steps after a threshold shift

def levels(p):
    """V(Cm1) - V(Cm2) and V(Cn1) - V(Cn2), moved by alpha times each shift."""
    return (p["cm_level"] + p["alpha_main"] * p["shift_main"],
            p["cn_level"] + p["alpha_null"] * p["shift_null"])


def sharing(p):
    """Change of the step that the null output's charge gives Cn1 as it joins it.

    The node carries the Cm1 level into phase 1 and the Cn1 level into phase 2, so a
    shift moves the step on Cn1 by Cp times the change of V(Cm1) - V(Cn1) over the
    shared capacitance, and the step on Cm1 by the same with the opposite sign.
    """
    change = p["alpha_main"] * p["shift_main"] - p["alpha_null"] * p["shift_null"]
    return p["cp"] * change / (p["hold_c"] + p["cp"])


def cn1_step(p):
    """Net step s_n of V(Cn1) over a period: S3 opens, Cn1 is held, S3 closes."""
    return p["cn1_open"] + p["cn1_hold"] + p["cn1_close"] + sharing(p)


def cm1_step(p):
    """Net step s_m of V(Cm1) over a period: S5 opens, Cm1 is held, S5 closes."""
    return p["cm1_open"] + p["cm1_hold"] + p["cm1_close"] - sharing(p)


# Loop settling

def settling_time(p):
    """Time that each loop has in its phase, from where the closing step is read to the phase's end."""
    return p["period"] / 2 - p["step_time"]


def self_zero_time(p):
    """Time constant of the null's self-zero in phase 1, tau_n = (Cn + Cp) / (gm_n / alpha_n).

    S2 shorts the null's primary input, so only its aux pair drives Cn1.
    """
    gm = p["gm_null"]
    return (p["hold_c"] + p["cp"]) / (gm / p["alpha_null"] + gm / p["gain_null"])


def cn1_remainder(p):
    """Deviation e_n of V(Cn1) from the self-zero level at the end of phase 1.

    The loop leaves q = exp(-t / tau_n) of the deviation that it starts from, and it
    starts from e_n + s_n, so in the periodic steady state e_n = q s_n / (1 - q).
    """
    left = math.exp(-settling_time(p) / self_zero_time(p))
    return left / (1 - left) * cn1_step(p)


def correction_matrix(p):
    """State matrix of the main's correction in phase 2, acting on (d, y).

    d is V(Cm1) less the level that cancels the main's offset, and y the amplifier's
    input error less the null's own zero. The null charges Cm1 and Cp with gm_n y,
    and the gain-20 loop brings y to -d / alpha_m with its own time constant.
    """
    charge_rate = p["gm_null"] / (p["hold_c"] + p["cp"])
    loop = p["loop_time"]
    return ((0.0, charge_rate), (-1 / (p["alpha_main"] * loop), -1 / loop))


def exponential(matrix, time):
    """exp(matrix time) of a 2 by 2 matrix, by its two eigenvalues, which may be complex.

    Each eigenvalue's exponential is taken alone, so a fast one underflows to zero
    rather than overflowing a hyperbolic function.
    """
    (a, b), (c, d) = matrix
    mean = (a + d) / 2
    spread = cmath.sqrt(mean * mean - (a * d - b * c))
    if abs(spread * time) < 1e-9:
        scale = cmath.exp(mean * time)
        terms = ((1 + (a - mean) * time, b * time), (c * time, 1 + (d - mean) * time))
    else:
        fast, slow = cmath.exp((mean + spread) * time), cmath.exp((mean - spread) * time)
        scale = 1 / (2 * spread)
        terms = ((fast * (a - mean + spread) - slow * (a - mean - spread), (fast - slow) * b),
                 ((fast - slow) * c, fast * (d - mean + spread) - slow * (d - mean - spread)))
    return tuple(tuple((scale * value).real for value in row) for row in terms)


def cm1_remainder(p):
    """Deviation d_m of V(Cm1) from its corrected level at the end of phase 2.

    The correction starts from d_m + s_m, with the error y already on the static line
    -d / alpha_m, because the gain-20 loop has about one time constant before the
    closing step is read. In the periodic steady state d_m = k s_m / (1 - k).
    """
    (e11, e12), _ = exponential(correction_matrix(p), settling_time(p))
    left = e11 - e12 / p["alpha_main"]
    return left / (1 - left) * cm1_step(p)


# Terms, each the average of V(INP) - V(INN) in phase 1 and in phase 2

def finite_gain_term(p):
    """Equation (3) in level form, (V(Cm1) - V(Cn1)) / A_n,p.

    The null output moves by the difference of the two levels between the phases.
    The Cm level that phase 2 leaves is held through phase 1, so both phases carry it.
    """
    cm, cn = levels(p)
    error = (cm - cn) / p["gain_null"]
    return error, error


def cn_pedestal_term(p):
    """Equation (5) for the Cn pair, v_c,n / alpha_n, with v_c,n the step as S3 and S4 open.

    The pedestal sits on the null's aux input through phase 2 and sets the null's
    zero there. Cm1 is corrected to that zero, so phase 1 carries it too.
    """
    error = (p["cn1_open"] - p["cn2_open"]) / p["alpha_null"]
    return error, error


def cn1_remainder_term(p):
    """e_n / alpha_n, the self-zero's remainder acting as a Cn pedestal in both phases."""
    error = cn1_remainder(p) / p["alpha_null"]
    return error, error


def cm_pedestal_term(p):
    """Equation (5) for the Cm pair, -v_c,m / alpha_m, in phase 1 only.

    Cm1 sits on the main's negative aux input. In phase 2 S6 ties Cm2 to VAZ again,
    and the null drives Cm1, so the pedestal is part of the step that it returns.
    """
    return -(p["cm1_open"] - p["cm2_open"]) / p["alpha_main"], 0.0


def cm1_remainder_term(p):
    """-d_m / alpha_m, the part of the correction left at the end of phase 2, held through phase 1."""
    return -cm1_remainder(p) / p["alpha_main"], 0.0


def cm1_charge_term(p):
    """-(Cm + Cp) s_m / (gm_n T/2), the step on Cm1 returned through the null's input in phase 2.

    The null moves Cm1 only with its output current, gm_n times its input error, so
    the error integrates to (Cm + Cp) times the change of V(Cm1) over gm_n. Over a
    period V(Cm1) returns to its level, so that change is -s_m.
    """
    error = -(p["hold_c"] + p["cp"]) * cm1_step(p) / (p["gm_null"] * p["period"] / 2)
    return 0.0, error


TERM_FUNCTIONS = {
    "finite_gain": finite_gain_term,
    "cn_pedestal": cn_pedestal_term,
    "cn1_remainder": cn1_remainder_term,
    "cm_pedestal": cm_pedestal_term,
    "cm1_remainder": cm1_remainder_term,
    "cm1_charge": cm1_charge_term,
}


def phase_errors(p):
    """Average of V(INP) - V(INN) over phase 1 and over phase 2, all terms."""
    phase1 = sum(TERM_FUNCTIONS[name](p)[0] for name in TERMS)
    phase2 = sum(TERM_FUNCTIONS[name](p)[1] for name in TERMS)
    return phase1, phase2


def amplifier_offset(p):
    """Average of V(INP) - V(INN) over a clock period."""
    return sum(phase_errors(p)) / 2


def refer_to_pins(amplifier_input, gain=GAIN):
    """Macro offset, the error of OUT referred to SENSP - SENSN, from the amplifier's input.

    The network puts the amplifier's input error at OUT with the noise gain 1 + G, with the
    sign that the loop gives: V(INP) - V(INN) above zero pulls OUT low.
    """
    return -(gain + 1) / gain * amplifier_input


def input_switch_term(p, gain=GAIN):
    """Charge that S1 and S2 move through the gain network, referred to the pins.

    Over a period the core draws inp_charge at INP and inn_charge at INN. Each mean
    current drops across the network's source impedance at its node and reaches OUT
    through the noise gain, as an input error would. The amplifier does not see it,
    because the loop holds the average of V(INP) - V(INN) at the amplifier's own error.
    """
    drop = (p["z_inp"] * p["inp_charge"] - p["z_inn"] * p["inn_charge"]) / p["period"]
    return refer_to_pins(drop, gain)


def residual(p):
    """Residual offset of the macro with a matched gain network (V)."""
    return refer_to_pins(amplifier_offset(p)) + input_switch_term(p)


def terms(p):
    """Each term referred to the pins as its period average, the phase averages, and the sum (V)."""
    parts = {name: refer_to_pins(sum(TERM_FUNCTIONS[name](p)) / 2) for name in TERMS}
    parts["input_switches"] = input_switch_term(p)
    phase1, phase2 = phase_errors(p)
    parts["phase1"] = refer_to_pins(phase1)
    parts["phase2"] = refer_to_pins(phase2)
    parts["residual"] = residual(p)
    return parts


def agreement(model, transistor, fraction=0.2, floor=3e-6):
    """Model error over the larger of fraction times the transistor figure and floor."""
    return abs(model - transistor) / max(fraction * abs(transistor), floor)


def change_error(model_change, bench_change, fraction=0.2):
    """Error of a predicted change over fraction times the measured change."""
    if bench_change == 0:
        raise ModelError("the bench's change is zero, so no band can be drawn around it")
    return abs(model_change - bench_change) / (fraction * abs(bench_change))


# Input noise, a .noise estimate of each held phase

def input_noise(p, phase, gain=GAIN):
    """Input noise at p["frequency"] referred to SENSP - SENSN (V/rtHz).

    In phase 1 the main amplifier runs alone on its held correction. In phase 2 the null
    amplifier drives the main's auxiliary input through Cm1, an integrator whose gain over
    alpha_m takes over from the main's primary input, so the null's noise sets the figure.
    """
    refer = (gain + 1) / gain
    if phase == 1:
        amplifier = p["noise_main"]
    elif phase == 2:
        path = p["gm_null"] / (2 * math.pi * p["frequency"] * p["hold_c"]) / p["alpha_main"]
        amplifier = math.hypot(p["noise_main"], path * p["noise_null"]) / (1 + path)
    else:
        raise ModelError(f"no phase {phase}")
    return math.hypot(refer * amplifier, p["noise_network"])


def main():
    parser = argparse.ArgumentParser(description="Evaluate the residual offset model from a parameter file.")
    parser.add_argument("parameters", help="file of name = value lines, SI units")
    parser.add_argument("--noise", help="file of noise parameters, for the input noise of each held phase")
    args = parser.parse_args()
    try:
        p = read_parameters(args.parameters)
        for name, value in terms(p).items():
            print(f"{name}_uv = {value * 1e6:.4f}")
        if args.noise:
            noise = read_parameters(args.noise, NOISE_PARAMETERS)
            for phase in (1, 2):
                print(f"noise_phase{phase}_nv_rthz = {input_noise(noise, phase) * 1e9:.2f}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
