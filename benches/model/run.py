"""Model bench of the residual offset"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from ducaz import measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SHIFT = 5e-3
PHASE_NETS = ["PHI1", "PHI1B", "PHI2", "PHI2B", "PHI1R", "PHI1RB", "PHI2R", "PHI2RB", "RST", "RSTB"]
OFFSET_WINDOW = (52e-6, 72e-6)
CORE_SOURCE = ROOT / "spice/ducaz_core.spice"

# Macro cases, and the side of the extracted pair that each shifts
MACRO_CASES = [("nominal", None), ("main_shift", "main"), ("null_shift", "null")]

# Put a raw offset on the whole NP side of the null pair for the Cp case. At 10 mV
# the null's aux pair cannot hold the 100 mV correction and the core bench reads 1.8 mV.
RAW_OFFSET = 5e-3

# Core cases on the schematic core: name, patch of spice/ducaz_core.spice, raw offset of the null pair
CORE_CASES = [
    ("schematic", None, 0.0),
    ("s6_nmos_dummy_removed", "tests/cases/s6_nmos_dummy_removed.patch", 0.0),
    ("s4_nmos_dummy_removed", "tests/cases/s4_nmos_dummy_removed.patch", 0.0),
    ("null_offset", None, RAW_OFFSET),
    ("null_offset_nout_20f", "tests/cases/nout_20f.patch", RAW_OFFSET),
]

# Validation rows: name, changed case, the case it is compared with
VALIDATIONS = [
    ("s6_nmos_dummy_removed", "s6_nmos_dummy_removed", "schematic"),
    ("s4_nmos_dummy_removed", "s4_nmos_dummy_removed", "schematic"),
    ("nout_20f", "null_offset_nout_20f", "null_offset"),
]

CORE_FIGURES = [
    "gm_null_us", "alpha_n", "alpha_m", "hold_pf", "gain_null", "cp_devices_ff", "z_inp_kohm", "z_inn_kohm",
    "cn_level_uv", "cm_level_uv", "cn1_open_uv", "cn2_open_uv", "cn1_close_uv", "cn2_close_uv",
    "cm1_open_uv", "cm2_open_uv", "cm1_close_uv", "cm2_close_uv", "cn1_hold_uv", "cm1_hold_uv",
    "loop_time_ns", "step_time_ns", "inp_charge_fc", "inn_charge_fc",
    "main_offset_uv", "null_offset_uv", "main_shift_uv", "null_shift_uv",
    "bench_residual_uv", "bench_amplifier_uv", "bench_phi1_uv", "bench_phi2_uv", "bench_cycle_change_uv",
]


class BenchError(Exception):
    pass


def progress(text):
    print(f"model: {text}", flush=True)


# Read a core netlist

def core_lines(netlist):
    """Lines of the ducaz_core subcircuit in a netlist, continuations joined."""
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


def pair_fingers(lines, gate, amplifier):
    """Every extracted PMOS finger with this gate and both channel ends inside the amplifier.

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
    if not fingers:
        raise BenchError(f"no finger with gate {gate} inside {amplifier} in the extracted core")
    return fingers


def schematic_side(core, instance, net, library):
    """Devices of an amplifier instance in the schematic core whose gate is the port on this net."""
    for line in core_lines(core):
        words = line.split()
        if words and words[0].lower() == instance:
            cell = words[-1].lower()
            ports = words[1:-1]
            break
    else:
        raise BenchError(f"{core}: no instance {instance}")
    header = next((line.split() for line in Path(library).read_text().splitlines()
                   if line.lower().startswith(f".subckt {cell} ")), None)
    if header is None:
        raise BenchError(f"{library}: no subcircuit {cell}")
    names = header[2:]
    if net not in ports:
        raise BenchError(f"{core}: {instance} has no port on {net}")
    port = names[ports.index(net)]
    devices = [line.split()[0].lower() for line in Path(library).read_text().splitlines()
               if len(line.split()) > 5 and line.split()[5] == "sg13_hv_pmos" and line.split()[2] == port]
    if not devices:
        raise BenchError(f"{library}: no PMOS gated by {port}")
    return [f"{instance}.{device}" for device in devices]


def node_capacitance(lines, node, required=True):
    """Capacitance on a node from C lines, in all and to each other net (F)."""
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
    if required and total <= 0:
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


def flatten(deck, provided, folder, skip_title=False, replace=None):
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
            if replace and path.resolve() in replace:
                path = replace[path.resolve()]
            defined = subcircuits(path)
            if defined and defined <= provided:
                continue
            lines.extend(flatten(path, provided, folder, skip_title=True, replace=replace))
            continue
        if "$ROOT/build/sequencer/sequencer_cosim.vvp" in line:
            link = folder / "sequencer_cosim.vvp"
            if not link.exists():
                link.symlink_to(ROOT / "build/sequencer/sequencer_cosim.vvp")
            line = line.replace("$ROOT/build/sequencer/sequencer_cosim.vvp", "./sequencer_cosim.vvp")
        lines.append(line)
    return lines


def without_cells(netlist, folder, cells, name):
    """A copy of signoff's netlist without these cells' subcircuits, for decks that include their schematics."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        words = raw.lower().split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] in cells:
            inside = True
        if not inside:
            lines.append(raw)
        elif words and words[0] == ".ends":
            inside = False
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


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


def shift_lines(devices, prefix, shift):
    lines = []
    for device in devices:
        name = f"@n.{prefix}.{device}.nsg13_hv_pmos[delvto]"
        lines += [f"let shifted = {name} + {shift}", f"alter {name} = $&shifted"]
    return lines


def patched_core(folder, patch):
    """Copy the schematic core into the case's folder and apply the case's patch to the copy."""
    copy = folder / "circuit"
    target = copy / "spice/ducaz_core.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(CORE_SOURCE.read_text())
    if patch:
        result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-d", str(copy), "-i", str(ROOT / patch)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"{patch} does not apply to spice/ducaz_core.spice:\n{result.stdout}{result.stderr}")
    return target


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


def run_all(decks, jobs):
    """Run the decks side by side, at most jobs at once, one thread each, reaping whichever ends first."""
    waiting = list(decks.items())
    running, logs, failures, seconds = {}, {}, [], {}
    for _ in range(len(decks)):
        while waiting and len(running) < jobs:
            name, deck = waiting.pop(0)
            process = start(deck)
            running[process.pid] = (name, process)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            raise BenchError(f"an unknown process {pid} ended")
        name, process = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds[name] = usage.ru_utime + usage.ru_stime
        try:
            logs[name] = finish(name, process, decks[name])
            progress(f"{name} done in {seconds[name]:.1f} CPU-s")
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("\n".join(failures))
    if len(logs) != len(decks):
        raise BenchError(f"ran {len(logs)} of {len(decks)} decks")
    return logs, seconds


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
    time_points, (output_error, sense, _) = measure.read_waveform(path, columns=3)
    error = measure.input_error(output_error, sense)
    offsets, _ = measure.residual(time_points, error, [OFFSET_WINDOW], 4e-6)
    return offsets[0]


# Build the model's parameters

def parameters(core, cp, shift_main=0.0, shift_null=0.0):
    micro = 1e-6
    return {
        "period": 4e-6,
        "gain_null": core["gain_null"],
        "alpha_main": core["alpha_m"],
        "alpha_null": core["alpha_n"],
        "gm_null": core["gm_null_us"] * micro,
        "hold_c": core["hold_pf"] * 1e-12,
        "cp": cp,
        "cm_level": core["cm_level_uv"] * micro,
        "cn_level": core["cn_level_uv"] * micro,
        "cn1_open": core["cn1_open_uv"] * micro,
        "cn2_open": core["cn2_open_uv"] * micro,
        "cn1_close": core["cn1_close_uv"] * micro,
        "cn1_hold": core["cn1_hold_uv"] * micro,
        "cm1_open": core["cm1_open_uv"] * micro,
        "cm2_open": core["cm2_open_uv"] * micro,
        "cm1_close": core["cm1_close_uv"] * micro,
        "cm1_hold": core["cm1_hold_uv"] * micro,
        "step_time": core["step_time_ns"] * 1e-9,
        "loop_time": core["loop_time_ns"] * 1e-9,
        "inp_charge": core["inp_charge_fc"] * 1e-15,
        "inn_charge": core["inn_charge_fc"] * 1e-15,
        "z_inp": core["z_inp_kohm"] * 1e3,
        "z_inn": core["z_inn_kohm"] * 1e3,
        "shift_main": shift_main,
        "shift_null": shift_null,
    }


def write_parameters(path, values, note):
    lines = [f"# {note}"] + [f"{name} = {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def print_core(name, core, p):
    """Print a core bench's own residual and phase split against the model fed its figures."""
    parts = model.terms(p)
    for term, value in parts.items():
        print(f"core_{name}_model_{term}_uv = {value * 1e6:.4f}")
    print(f"core_{name}_bench_residual_uv = {core['bench_residual_uv']:.4f}")
    print(f"core_{name}_bench_phase1_uv = {core['bench_phi1_uv']:.4f}")
    print(f"core_{name}_bench_phase2_uv = {core['bench_phi2_uv']:.4f}")
    print(f"core_{name}_bench_cycle_change_uv = {core['bench_cycle_change_uv']:.4f}")
    print(f"core_{name}_agreement = {model.agreement(parts['residual'], core['bench_residual_uv'] * 1e-6):.4f}")
    return parts


def main():
    parser = argparse.ArgumentParser(description="Characterise the blocks, run the model and compare it with the transistors.")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "4")), help="ngspice runs at once")
    args = parser.parse_args()
    started = time.monotonic()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name signoff's header and netlist")
    provided = subcircuits(netlist)
    folder.mkdir(parents=True, exist_ok=True)

    # Read the null output and the shifted sides from the extracted core
    lines = core_lines(netlist)
    wiring, coupling = node_capacitance(lines, "nout")
    main_fingers = pair_fingers(lines, "INN", "xmain")
    null_fingers = pair_fingers(lines, "np", "xnull")
    progress(f"null output wiring {wiring * 1e15:.2f} fF; shifting {len(main_fingers)} main fingers on INN "
             f"and {len(null_fingers)} null fingers on NP")

    # Write the extracted core's bench, the noise deck and the macro's offset decks
    decks = {}
    # The core decks take the gain network's schematic. The drawn network's extraction
    # holds 282 floating rppd body nets that make Sparse 1.3 factor about 25 times
    # slower, and its capacitance at INP and INN bears on no figure that the model reads.
    network = {"ducaz_gain_network"}
    with_core = without_cells(netlist, folder, network, "netlist_without_network.spice")
    body = flatten(ROOT / "benches/blocks/injection.sp", provided - network, folder / "core", skip_title=True)
    decks["core"] = write_deck(folder / "core", "* Core in its loop for the model", body, header, with_core)
    body = flatten(ROOT / "benches/model/noise.sp", provided, folder / "noise", skip_title=True)
    decks["noise"] = write_deck(folder / "noise", "* Block noise for the model", body, header, netlist)
    for name, side in MACRO_CASES:
        case_folder = folder / name
        case_folder.mkdir(parents=True, exist_ok=True)
        body = flatten(ROOT / "benches/offset.sp", provided, case_folder, skip_title=True)
        shift = []
        if side == "main":
            shift = shift_lines(main_fingers, "xdut.xcore", SHIFT)
        elif side == "null":
            shift = shift_lines(null_fingers, "xdut.xcore", SHIFT)
        decks[name] = write_deck(case_folder, f"* Macro offset, {name}", body, header, netlist, shift)

    # Write the schematic core's cases, each on a patched copy in its own folder
    bare = without_cells(netlist, folder, network | {"ducaz_core"}, "netlist_without_core.spice")
    core_wiring = {}
    for name, patch, raw_offset in CORE_CASES:
        case_folder = folder / f"core_{name}"
        case_folder.mkdir(parents=True, exist_ok=True)
        copy = patched_core(case_folder, patch)
        core_wiring[name] = node_capacitance(core_lines(copy), "NOUT", required=False)[0]
        body = flatten(ROOT / "benches/blocks/injection.sp", provided - network - {"ducaz_core"}, case_folder,
                       skip_title=True, replace={CORE_SOURCE.resolve(): copy})
        shift = []
        if raw_offset:
            devices = schematic_side(copy, "xnull", "NP", ROOT / "build/xschem/ducaz_ota_null.spice")
            shift = shift_lines(devices, "xcore", raw_offset)
        decks[f"core_{name}"] = write_deck(case_folder, f"* Core in its loop, {name}", body, header, bare, shift)
        progress(f"core case {name}: {patch or 'no patch'}, null raw offset {raw_offset * 1e3:g} mV, "
                 f"{core_wiring[name] * 1e15:g} fF of capacitors on NOUT")

    progress(f"running {len(decks)} decks, {args.jobs} at a time")
    logs, seconds = run_all(decks, args.jobs)

    # Gather the block figures
    cores = {name: require(figures(logs[name]), CORE_FIGURES, f"the core bench {name}")
             for name in decks if name.startswith("core")}
    noise = require(figures(logs["noise"]), ["noise_main", "noise_null", "noise_network"], "the noise bench")
    core = cores["core"]

    # Take the node's devices from the copy and its wiring from the layout
    cp = core["cp_devices_ff"] * 1e-15 + wiring
    print(f"cp_devices_ff = {core['cp_devices_ff']:.3f}")
    print(f"cp_wiring_ff = {wiring * 1e15:.3f}")
    print(f"cp_ff = {cp * 1e15:.3f}")
    for net in PHASE_NETS:
        print(f"nout_to_{net.lower()}_af = {coupling.get(net, 0.0) * 1e18:.2f}")
    for name in CORE_FIGURES:
        print(f"core_{name} = {core[name]:.6g}")

    # Match the extracted core's own bench first
    nominal = parameters(core, cp)
    write_parameters(folder / "core" / "model.txt", nominal, "model parameters from the extracted core's bench")
    print_core("extracted", core, nominal)

    # Compare the macro's cases as the locked rows do
    shifts = {"nominal": (0.0, 0.0), "main_shift": (core["main_shift_uv"] * 1e-6, 0.0),
              "null_shift": (0.0, core["null_shift_uv"] * 1e-6)}
    macro = {}
    for name, _ in MACRO_CASES:
        p = parameters(core, cp, *shifts[name])
        write_parameters(folder / name / "model.txt", p, f"model parameters, {name}, from the core bench at this corner")
        parts = model.terms(p)
        transistor = transistor_residual(folder / name / "offset.txt")
        macro[name] = (parts["residual"], transistor)
        for term, value in parts.items():
            print(f"{name}_model_{term}_uv = {value * 1e6:.4f}")
        print(f"{name}_transistor_uv = {transistor * 1e6:.4f}")
        print(f"agreement_{name} = {model.agreement(parts['residual'], transistor):.4f}")
    for name in ("main_shift", "null_shift"):
        print(f"{name}_model_change_uv = {(macro[name][0] - macro['nominal'][0]) * 1e6:.4f}")
        print(f"{name}_transistor_change_uv = {(macro[name][1] - macro['nominal'][1]) * 1e6:.4f}")

    # Compare each validation case as the change from its base, on the schematic core
    residuals = {}
    for name, _, _ in CORE_CASES:
        figures_of_case = cores[f"core_{name}"]
        p = parameters(figures_of_case, figures_of_case["cp_devices_ff"] * 1e-15 + core_wiring[name])
        write_parameters(folder / f"core_{name}" / "model.txt", p, f"model parameters from the core bench, {name}")
        parts = print_core(name, figures_of_case, p)
        residuals[name] = (parts["residual"], figures_of_case["bench_residual_uv"] * 1e-6)
    for name, changed, base in VALIDATIONS:
        model_change = residuals[changed][0] - residuals[base][0]
        bench_change = residuals[changed][1] - residuals[base][1]
        print(f"{name}_model_change_uv = {model_change * 1e6:.4f}")
        print(f"{name}_bench_change_uv = {bench_change * 1e6:.4f}")
        print(f"change_error_{name} = {model.change_error(model_change, bench_change):.4f}")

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

    # Report the simulators' CPU time
    for name, value in seconds.items():
        print(f"{name}_cpu_s = {value:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
