"""Residual offset and noise model of the Ducaz auto-zero amplifier."""

import argparse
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
    "cm_level": "V(Cm1) - V(Cm2) at the end of phase 2 (V)",
    "cn_level": "V(Cn1) - V(Cn2) at the end of phase 1 (V)",
    "cm_pedestal": "step of V(Cm1) - V(Cm2) as S5 and S6 open (V)",
    "cn_pedestal": "step of V(Cn1) - V(Cn2) as S3 and S4 open (V)",
    "charge_phi1": "charge that lands on Cn1 as S3 closes (C)",
    "charge_phi2": "charge that lands on Cm1 as S5 closes (C)",
    "cp": "capacitance of the null output node, switches and wiring included (F)",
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


# Offset terms, each the average of V(INP) - V(INN) that it causes

def finite_gain_term(p):
    """Equation (3) of the reference paper in level form.

    The null amplifier drives Cm1 to alpha_m v_os,m in phase 2 and Cn1 to alpha_n v_os,n
    in phase 1. Its output moves by their difference between the phases, which costs an
    input error of that difference over A_n,p.
    """
    cm = p["cm_level"] + p["alpha_main"] * p["shift_main"]
    cn = p["cn_level"] + p["alpha_null"] * p["shift_null"]
    return (cm - cn) / p["gain_null"]


def injection_term(p):
    """Equation (5) of the reference paper, the pedestals of the matched switch pairs.

    A Cn pedestal stays in the Cm level that phase 2 sets, so it counts for the whole
    period. A Cm pedestal is held only through phase 1, because the null amplifier
    drives Cm1 again in phase 2, and Cm1 sits on the main's negative auxiliary input.
    """
    return p["cn_pedestal"] / p["alpha_null"] - p["cm_pedestal"] / (2 * p["alpha_main"])


def level_change(p):
    """Change of V(Cm1) - V(Cn1) that a threshold shift brings."""
    return p["alpha_main"] * p["shift_main"] - p["alpha_null"] * p["shift_null"]


def charge_sharing_term(p):
    """The null output's charge sharing, 2 Cp dV / (gm_n T/2) split by phase.

    The charge that lands on Cn1 as S3 closes must be returned through the null's input
    and counts for the whole period, as a Cn pedestal does. The charge on Cm1 as S5 closes
    is returned in phase 2 only. Each charge is the one measured at the nominal levels,
    moved by Cp times the change of the level difference that the node carries across.
    """
    half = p["period"] / 2
    change = level_change(p)
    phi1 = p["charge_phi1"] + p["cp"] * change
    phi2 = p["charge_phi2"] - p["cp"] * change
    return phi1 / (p["gm_null"] * half) - phi2 / (2 * p["gm_null"] * half)


def amplifier_offset(p):
    """Average of V(INP) - V(INN) over a clock period."""
    return finite_gain_term(p) + injection_term(p) + charge_sharing_term(p)


def refer_to_pins(amplifier_input, gain=GAIN):
    """Macro offset, the error of OUT referred to SENSP - SENSN, from the amplifier's input.

    The network puts the amplifier's input error at OUT with the noise gain 1 + G, with the
    sign that the loop gives: V(INP) - V(INN) above zero pulls OUT low.
    """
    return -(gain + 1) / gain * amplifier_input


def residual(p):
    """Residual offset of the macro with a matched gain network (V)."""
    return refer_to_pins(amplifier_offset(p))


def terms(p):
    """Each term referred to the pins, and their sum (V)."""
    parts = {
        "finite_gain": refer_to_pins(finite_gain_term(p)),
        "injection": refer_to_pins(injection_term(p)),
        "charge_sharing": refer_to_pins(charge_sharing_term(p)),
    }
    parts["residual"] = sum(parts.values())
    return parts


def agreement(model, transistor, fraction=0.2, floor=3e-6):
    """Model error over the larger of fraction times the transistor figure and floor."""
    return abs(model - transistor) / max(fraction * abs(transistor), floor)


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
