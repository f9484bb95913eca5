"""Reads the cell netlists of the study and writes the variants that the bench includes."""

import re
import sys
from pathlib import Path

VARIANTS = ("schematic", "perimeter_old", "magic_devices", "magic_wiring")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
PARAMETER = re.compile(r"^(\w+)=([-+0-9.eE]+)$")
PERIMETER = re.compile(r"\b(pd|ps)=([-+0-9.eE]+)", re.IGNORECASE)
WIDTH = re.compile(r"\bw=([-+0-9.eE]+)", re.IGNORECASE)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their continuations joined, comments and blanks dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {line}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read(path):
    """The subcircuit's name, ports, kit devices and capacitors, or NetlistError."""
    name, ports, devices, capacitors = None, None, [], []
    ended = False
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}: more than one subcircuit")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            ended = True
        elif name is None or ended:
            raise NetlistError(f"{path}: line outside the subcircuit: {line}")
        elif head.startswith("x"):
            devices.append(device(path, words))
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{path}: unparsed capacitor: {line}")
            capacitors.append((words[0], words[1], words[2], float(words[3])))
        else:
            raise NetlistError(f"{path}: element the study does not handle: {line}")
    if name is None or not ended:
        raise NetlistError(f"{path}: no complete subcircuit")
    if not devices:
        raise NetlistError(f"{path}: no devices")
    return name, ports, devices, capacitors


def device(path, words):
    nets = words[1:5]
    parameters = {}
    model = None
    for word in words[5:]:
        match = PARAMETER.match(word)
        if match:
            parameters[match.group(1).lower()] = float(match.group(2))
        elif model is None and "=" not in word:
            model = word
        else:
            raise NetlistError(f"{path}: unparsed word {word!r} in {words[0]}")
    missing = [key for key in ("w", "l") + JUNCTION_KEYS if key not in parameters]
    if len(nets) != 4 or model is None or missing:
        raise NetlistError(f"{path}: {words[0]} lacks {', '.join(missing) or 'nets or model'}")
    if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
        raise NetlistError(f"{path}: {words[0]} is not a single finger")
    drain, gate, source, body = nets
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, **parameters}


def node_totals(devices):
    """Diffusion area (um2) and perimeter (um) on each net, summed over every device."""
    totals = {}
    for item in devices:
        for net, area, perimeter in ((item["drain"], item["ad"], item["pd"]),
                                     (item["source"], item["as"], item["ps"])):
            entry = totals.setdefault(net, [0.0, 0.0])
            entry[0] += area
            entry[1] += perimeter
    return totals


def old_perimeter(line):
    """A device line with W taken off pd and ps, clipped at zero."""
    width = WIDTH.search(line)
    if not width:
        raise NetlistError(f"no W on {line}")
    w = float(width.group(1))

    def reduce(match):
        return f"{match.group(1)}={max(float(match.group(2)) - w, 0.0):.6g}"

    changed, count = PERIMETER.subn(reduce, line)
    if count != 2:
        raise NetlistError(f"expected pd and ps once each on {line}")
    return changed


def write(variant, source, target):
    text = Path(source).read_text()
    read(source)
    if "\n+" in text:
        raise NetlistError(f"{source}: continuation lines are not rewritten")
    lines = text.splitlines()
    if variant == "perimeter_old":
        lines = [old_perimeter(line) if line.strip().lower().startswith("x") else line
                 for line in lines]
    elif variant == "magic_devices":
        lines = [line for line in lines if not line.strip().lower().startswith("c")]
    Path(target).write_text("\n".join(lines) + "\n")

    # the written file must still parse, and hold what the variant says
    devices, capacitors = read(target)[2:]
    if variant == "magic_devices" and capacitors:
        raise NetlistError(f"{target}: capacitors left in")
    if variant == "magic_wiring" and not capacitors:
        raise NetlistError(f"{target}: Magic wrote no wiring capacitors")


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in VARIANTS:
        raise SystemExit(f"usage: netlists.py {{{'|'.join(VARIANTS)}}} SOURCE TARGET")
    try:
        write(*sys.argv[1:])
    except (NetlistError, OSError, ValueError) as error:
        raise SystemExit(str(error))


if __name__ == "__main__":
    main()
