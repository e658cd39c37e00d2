"""Compare two netlists of one leaf cell device for device."""

import sys


def read_netlist(path):
    """Return the subcircuit line and the device lines of a netlist, continuations joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())

    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise SystemExit(f"{path}: expected one .subckt line, found {len(header)}")

    devices = []
    for line in lines:
        if line.startswith("."):
            continue
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        params = sorted(word.lower() for word in words[1:] if "=" in word)
        devices.append((words[0], nets[:-1] if words[0][0] in "Xx" else nets, nets[-1] if words[0][0] in "Xx" else "", params))
    return header[0].split(), devices


def compare(old_path, new_path):
    """Return a list of differences; the nets may be renamed, one for one, except the ports."""
    old_header, old_devices = read_netlist(old_path)
    new_header, new_devices = read_netlist(new_path)
    problems = []

    if old_header != new_header:
        problems.append(f"subcircuit line differs: {' '.join(old_header)} against {' '.join(new_header)}")

    old_names = [device[0] for device in old_devices]
    new_names = [device[0] for device in new_devices]
    if sorted(old_names) != sorted(new_names):
        problems.append(f"devices differ: only old {sorted(set(old_names) - set(new_names))}, only new {sorted(set(new_names) - set(old_names))}")
        return problems
    if old_names != new_names:
        problems.append("device order differs, which changes the mismatch draws")

    # Map each old net onto a new net, ports onto themselves
    forward = {port: port for port in old_header[2:]}
    backward = dict(forward)
    new_by_name = {device[0]: device for device in new_devices}
    for name, nets, model, params in old_devices:
        _, new_nets, new_model, new_params = new_by_name[name]
        if model != new_model or params != new_params:
            problems.append(f"{name}: {model} {' '.join(params)} against {new_model} {' '.join(new_params)}")
        if len(nets) != len(new_nets):
            problems.append(f"{name}: {len(nets)} pins against {len(new_nets)}")
            continue
        for old_net, new_net in zip(nets, new_nets):
            if forward.setdefault(old_net, new_net) != new_net or backward.setdefault(new_net, old_net) != old_net:
                problems.append(f"{name}: net {old_net} of the old netlist meets {new_net} of the new one")
    return problems


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: compare_netlists.py OLD NEW")
    problems = compare(sys.argv[1], sys.argv[2])
    cell = sys.argv[2].rsplit("/", 1)[-1]
    for problem in problems:
        print(f"{cell}: {problem}")
    print(f"{cell}: {'differs' if problems else 'same devices, sizes and nets'}")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
