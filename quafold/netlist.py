"""A flat list of the kit devices under one instance, read from hand-written subcircuits."""

import re

# kit devices with no terminals of interest here
KIT_PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "ntap1", "ptap1"}
KIT_DEVICES = {"npn13g2": ("c", "b", "e", "bn"), "sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
               "sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b")}


def subcircuits(text):
    """{name: (ports, [(instance, nodes, subcircuit)])} of every .subckt in the text."""
    lines, found, current = [], {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head.startswith(".ends"):
            current = None
        elif head.startswith("x") and current:
            plain = [word.lower() for word in words if "=" not in word]
            found[current][1].append((plain[0], plain[1:-1], plain[-1]))
    return found


def flatten(text, top, instance, nets):
    """Kit devices under `instance` of subcircuit `top`, whose ports sit on `nets`:
    [(path, model, {terminal: node})], with node names as ngspice gives them."""
    cells = subcircuits(text)
    devices = []

    def walk(cell, path, outside):
        if cell not in cells:
            raise ValueError(f"subcircuit {cell} is not defined")
        ports, body = cells[cell]
        if len(ports) != len(outside):
            raise ValueError(f"{path} of {cell} has {len(outside)} nodes for {len(ports)} ports")
        local = dict(zip(ports, outside))
        for name, nodes, model in body:
            mapped = [local.get(node, "0" if node in ("0", "gnd") else f"{path}.{node}") for node in nodes]
            if model in KIT_DEVICES:
                devices.append((f"{path}.{name}", model, dict(zip(KIT_DEVICES[model], mapped))))
            elif model not in KIT_PASSIVES:
                walk(model, f"{path}.{name}", mapped)

    walk(top.lower(), instance.lower(), [net.lower() for net in nets])
    return devices
