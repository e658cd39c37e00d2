"""Model bench of the residual offset"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ducaz import measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SHIFT = 5e-3
PHASE_NETS = ["PHI1", "PHI1B", "PHI2", "PHI2B", "PHI1R", "PHI1RB", "PHI2R", "PHI2RB", "RST", "RSTB"]
OFFSET_WINDOW = (52e-6, 72e-6)

# Cases run side by side: name, and the extracted devices' side to shift
CASES = [("nominal", None), ("main_shift", "main"), ("null_shift", "null")]


class BenchError(Exception):
    pass


def progress(text):
    print(f"model: {text}", flush=True)


# Read the extracted core

def core_lines(netlist):
    """Lines of the ducaz_core subcircuit in the netlist that signoff gives, continuations joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        if raw.lower().startswith(".subckt ducaz_core "):
            inside = True
        elif inside and raw.lower().startswith(".ends"):
            return lines
        if not inside:
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    raise BenchError(f"{netlist}: no ducaz_core subcircuit")


def pair_fingers(lines, gate, amplifier, count=2):
    """The first count extracted PMOS fingers with this gate and both channel ends inside the amplifier.

    The amplifier's inner nets carry its instance name as a prefix, while their own names
    follow the schematic, so only the prefix is relied on.
    """
    fingers = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != "sg13_hv_pmos":
            continue
        drain, node, source = words[1], words[2], words[3]
        if node == gate and drain.startswith(amplifier + "_") and source.startswith(amplifier + "_"):
            fingers.append(words[0].lower())
    if len(fingers) < count:
        raise BenchError(f"only {len(fingers)} fingers with gate {gate} inside {amplifier} in the extracted core")
    return fingers[:count]


def node_capacitance(lines, node):
    """Extracted capacitance on a node, in all and to each other net (F)."""
    total, coupling = 0.0, {}
    for line in lines:
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        ends = words[1:3]
        if node not in ends:
            continue
        other = ends[1] if ends[0] == node else ends[0]
        value = spice_number(words[3])
        total += value
        coupling[other] = coupling.get(other, 0.0) + value
    if total <= 0:
        raise BenchError(f"no extracted capacitance on {node}")
    return total, coupling


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise BenchError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


# Write the decks

def subcircuits(path):
    return {line.split()[1].lower() for line in Path(path).read_text().splitlines() if line.lower().startswith(".subckt")}


def flatten(deck, provided, folder, skip_title=False):
    """Inline the deck's includes, dropping models and the cells that signoff's netlist provides."""
    lines = []
    text = Path(deck).read_text().splitlines()
    for number, line in enumerate(text):
        word = line.split()[0].lower() if line.split() else ""
        if number == 0 and skip_title:
            continue
        if word == ".lib":
            continue
        if word == ".include":
            name = line.split(None, 1)[1].strip().strip('"')
            path = (Path(deck).parent / name) if (Path(deck).parent / name).exists() else ROOT / name
            if not path.exists():
                raise BenchError(f"{deck}: cannot find {name}")
            defined = subcircuits(path)
            if defined and defined <= provided:
                continue
            lines.extend(flatten(path, provided, folder, skip_title=True))
            continue
        if "$ROOT/build/sequencer/sequencer_cosim.vvp" in line:
            link = folder / "sequencer_cosim.vvp"
            if not link.exists():
                link.symlink_to(ROOT / "build/sequencer/sequencer_cosim.vvp")
            line = line.replace("$ROOT/build/sequencer/sequencer_cosim.vvp", "./sequencer_cosim.vvp")
        lines.append(line)
    return lines


def write_deck(folder, title, body, header, netlist, before_run=()):
    """Put signoff's header and netlist ahead of the body, and alter lines ahead of the first analysis."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [title, f".include {header}", f".include {netlist}"]
    inserted = not before_run
    for line in body:
        lines.append(line)
        if not inserted and line.strip().lower() == ".control":
            lines.extend(before_run)
            inserted = True
    if not inserted:
        raise BenchError(f"{title}: no .control section for the shift")
    path = folder / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def shift_lines(fingers, prefix):
    lines = []
    for finger in fingers:
        device = f"@n.{prefix}.{finger}.nsg13_hv_pmos[delvto]"
        lines += [f"let shifted = {device} + {SHIFT}", f"alter {device} = $&shifted"]
    return lines


# Run and read

def start(deck):
    log = open(deck.parent / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)


def finish(name, process, deck):
    code = process.wait()
    log = (deck.parent / "run.log").read_text(errors="replace")
    if code != 0 or re.search(r"^\s*Error", log, re.MULTILINE) or "simulation(s) aborted" in log:
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"{name} failed (exit {code}), see {deck.parent / 'run.log'}:\n{tail}")
    return log


def figures(log):
    values = {}
    for match in re.finditer(r"^([a-z_0-9]+) = (\S+)$", log, re.MULTILINE):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return values


def transistor_residual(path):
    """Macro residual in the first window, SENSN at 0 V, from OUT."""
    time, (output_error, sense, _) = measure.read_waveform(path, columns=3)
    error = measure.input_error(output_error, sense)
    offsets, _ = measure.residual(time, error, [OFFSET_WINDOW], 4e-6)
    return offsets[0]


# Build the model's parameters

def parameters(core, cp, shift_main=0.0, shift_null=0.0):
    hold = core["hold_pf"] * 1e-12
    return {
        "period": 4e-6,
        "gain_null": core["gain_null"],
        "alpha_main": core["alpha_m"],
        "alpha_null": core["alpha_n"],
        "gm_null": core["gm_null_us"] * 1e-6,
        "cm_level": core["cm_level_uv"] * 1e-6,
        "cn_level": core["cn_level_uv"] * 1e-6,
        "cm_pedestal": core["cm_pedestal_uv"] * 1e-6,
        "cn_pedestal": core["cn_pedestal_uv"] * 1e-6,
        "charge_phi1": hold * core["cn_close_step_uv"] * 1e-6,
        "charge_phi2": hold * core["cm_close_step_uv"] * 1e-6,
        "cp": cp,
        "shift_main": shift_main,
        "shift_null": shift_null,
    }


def write_parameters(path, values, note):
    lines = [f"# {note}"] + [f"{name} = {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Characterise the blocks, run the model and compare it with the macro.")
    parser.add_argument("--extra-nout", type=float, default=0.0, help="capacitance added on the null output (F), for the recorded case")
    parser.add_argument("--cases", default=",".join(name for name, _ in CASES))
    args = parser.parse_args()
    extra_nout = float(os.environ.get("SIGNOFF_EXTRA_NOUT", args.extra_nout))

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name signoff's header and netlist")
    provided = subcircuits(netlist)
    cases = [case for case in CASES if case[0] in args.cases.split(",")]

    # Read the null output and the shifted fingers from the extracted core
    lines = core_lines(netlist)
    wiring, coupling = node_capacitance(lines, "nout")
    main_fingers = pair_fingers(lines, "INN", "xmain")
    null_fingers = pair_fingers(lines, "np", "xnull")
    progress(f"null output wiring {wiring * 1e15:.2f} fF; shifting {' '.join(main_fingers)} (main) and {' '.join(null_fingers)} (null)")

    extra = [f"cextra xcore.nout 0 {extra_nout}"] if extra_nout else []
    extra_dut = [f"cextra xdut.xcore.nout 0 {extra_nout}"] if extra_nout else []
    if extra_nout:
        progress(f"adding {extra_nout * 1e15:g} fF on the null output")

    # Write the block decks and the macro's offset decks
    decks = {}
    body = flatten(ROOT / "benches/blocks/injection.sp", provided, folder / "core", skip_title=True)
    body = [line for line in body if line.strip().lower() != ".end"] + extra + [".end"]
    decks["core"] = write_deck(folder / "core", "* Core in its loop for the model", body, header, netlist)
    body = flatten(ROOT / "benches/model/noise.sp", provided, folder / "noise", skip_title=True)
    decks["noise"] = write_deck(folder / "noise", "* Block noise for the model", body, header, netlist)
    for name, side in cases:
        case_folder = folder / name
        case_folder.mkdir(parents=True, exist_ok=True)
        body = flatten(ROOT / "benches/offset.sp", provided, case_folder, skip_title=True)
        body = [line for line in body if line.strip().lower() != ".end"] + extra_dut + [".end"]
        shift = []
        if side == "main":
            shift = shift_lines(main_fingers, "xdut.xcore")
        elif side == "null":
            shift = shift_lines(null_fingers, "xdut.xcore")
        decks[name] = write_deck(case_folder, f"* Macro offset, {name}", body, header, netlist, shift)

    # Run every deck side by side, one thread each
    progress(f"running {', '.join(decks)} side by side")
    running = {name: start(deck) for name, deck in decks.items()}
    logs = {}
    failures = []
    for name, process in running.items():
        try:
            logs[name] = finish(name, process, decks[name])
            progress(f"{name} done")
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("\n".join(failures))

    # Gather the block figures
    core = require(figures(logs["core"]), [
        "gm_null_us", "alpha_n", "alpha_m", "hold_pf", "gain_null", "cm_level_uv", "cn_level_uv",
        "cm_pedestal_uv", "cn_pedestal_uv", "cm_close_step_uv", "cn_close_step_uv", "cp_devices_ff",
        "main_offset_uv", "null_offset_uv", "main_shift_uv", "null_shift_uv"], "the core bench")
    noise = require(figures(logs["noise"]), ["noise_main", "noise_null", "noise_network"], "the noise bench")

    # Take the node's devices from the copy and its wiring from the layout
    cp = core["cp_devices_ff"] * 1e-15 + wiring + extra_nout
    print(f"cp_devices_ff = {core['cp_devices_ff']:.3f}")
    print(f"cp_wiring_ff = {wiring * 1e15:.3f}")
    print(f"cp_ff = {cp * 1e15:.3f}")
    for net in PHASE_NETS:
        print(f"nout_to_{net.lower()}_af = {coupling.get(net, 0.0) * 1e18:.2f}")
    for name in ("gain_null", "alpha_m", "alpha_n", "gm_null_us", "main_offset_uv", "null_offset_uv", "main_shift_uv", "null_shift_uv"):
        print(f"{name} = {core[name]:.6g}")
    check = core["alpha_m"] * core["main_offset_uv"]
    print(f"cm_level_uv = {core['cm_level_uv']:.4f}")
    print(f"cm_level_from_offset_uv = {check:.4f}")

    # Evaluate the model and compare each case
    shifts = {"nominal": (0.0, 0.0), "main_shift": (core["main_shift_uv"] * 1e-6, 0.0), "null_shift": (0.0, core["null_shift_uv"] * 1e-6)}
    for name, _ in cases:
        p = parameters(core, cp, *shifts[name])
        write_parameters(folder / name / "model.txt", p, f"model parameters, {name}, from the core bench at this corner")
        parts = model.terms(p)
        transistor = transistor_residual(folder / name / "offset.txt")
        for term, value in parts.items():
            print(f"{name}_model_{term}_uv = {value * 1e6:.4f}")
        print(f"{name}_transistor_uv = {transistor * 1e6:.4f}")
        print(f"agreement_{name} = {model.agreement(parts['residual'], transistor):.4f}")

    # Estimate the input noise of each held phase
    noise_parameters = {
        "frequency": 1e3,
        "noise_main": noise["noise_main"],
        "noise_null": noise["noise_null"],
        "noise_network": noise["noise_network"],
        "alpha_main": core["alpha_m"],
        "gm_null": core["gm_null_us"] * 1e-6,
        "hold_c": core["hold_pf"] * 1e-12,
    }
    write_parameters(folder / "noise" / "model.txt", noise_parameters, "noise parameters from the block noise bench")
    for name in ("noise_main", "noise_null", "noise_network"):
        print(f"{name}_nv_rthz = {noise[name] * 1e9:.3f}")
    for phase in (1, 2):
        print(f"noise_phase{phase}_nv_rthz = {model.input_noise(noise_parameters, phase) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
