"""Wiring resistance of every resistor terminal and link, from Magic's RC extraction of the drawn arrays."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

import islib
from islib.cells import draw_cell
from islib.draw import rule
from islib.resistor import ResistorArray
from islib.spice import netlist
from islib.tech import LAYERS

ARRAYS = {
    "res_ratio": ResistorArray("res_high_po", w=1.41, l=4, segments=(1, 2, 4)),
    "res_pair": ResistorArray("res_high_po", w=2.85, l=2, segments=(2, 2)),
    "res_one_035": ResistorArray("res_high_po", w=0.35, l=4, segments=(1,), dummies=0),
    "res_one_069": ResistorArray("res_high_po", w=0.69, l=4, segments=(1,), dummies=0),
}

# Checked once against a hand figure: the A terminal of the first resistor of this array.
# A factor of 2 either way falls outside HAND_LIMIT.
HAND_CELL = "res_ratio"
HAND_LIMIT = 1.4

SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
port makeall
extract all
ext2sim labels on
ext2sim
extresist simplify off
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}.spice
puts "extraction finished"
quit -noprompt
"""

DECK = """wiring study: resistance of {name} at tt
.lib {lib} tt
.include {name}.spice
.temp 27
Xarray {nodes} 0 {name}
{sources}
.control
op
print {currents}
.endc
.end
"""

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

SUFFIX = re.compile(r"\.[tn]\d+$")
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)(m|k|meg)?$", re.IGNORECASE)
SCALE = {None: 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6}


class StudyError(Exception):
    pass


def net_of(node):
    return SUFFIX.sub("", node)


def value(text, line):
    match = VALUE.match(text)
    if not match:
        raise StudyError(f"unparsed value {text!r} in: {line}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def parse(text, model, terminals=3):
    """Ports, wire resistors (a, b, ohms) and the terminals of each kit device of an extracted
    netlist, which has `terminals` of them (a kit resistor's r0, r1 and body by default)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    ports, wires, devices = None, [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise StudyError(f"a second .subckt: {line}")
            ports = words[2:]
        elif head[0] == "r":
            if len(words) != 4:
                raise StudyError(f"unparsed resistor: {line}")
            wires.append((words[1], words[2], value(words[3], line)))
        elif head[0] == "x":
            if len(words) < terminals + 3 or words[terminals + 1] != model:
                raise StudyError(f"unexpected device: {line}")
            devices.append(tuple(words[1:terminals + 1]))
        elif head[0] == "c" or head in (".ends", ".end"):
            continue
        else:
            raise StudyError(f"unparsed line: {line}")
    if not ports:
        raise StudyError("no .subckt line")
    return ports, wires, devices


def resistance(wires, source, sink):
    """Resistance between two nodes of a resistor network, by nodal analysis with 1 A into `source`."""
    if source == sink:
        raise StudyError(f"{source}: no wiring between the pin and the device")
    nodes = sorted({node for a, b, _ in wires for node in (a, b)} - {sink})
    if source not in nodes:
        raise StudyError(f"{source}: no extracted wire resistor reaches it")
    index = {node: place for place, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for a, b, ohms in wires:
        if ohms <= 0:
            raise StudyError(f"wire resistor {a} {b} of {ohms} ohm")
        conductance = 1 / ohms
        for this, that in ((a, b), (b, a)):
            if this in index:
                matrix[index[this]][index[this]] += conductance
                if that in index:
                    matrix[index[this]][index[that]] -= conductance
    matrix[index[source]][size] = 1.0

    # Gaussian elimination with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12:
            raise StudyError(f"{source}: not joined to {sink} by wire resistors")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column]:
                factor = matrix[row][column] / matrix[column][column]
                for place in range(column, size + 1):
                    matrix[row][place] -= factor * matrix[column][place]
    return matrix[index[source]][size] / matrix[index[source]][index[source]]


def wiring(cell, ports, wires, devices):
    """Per resistor: the A terminal, every link and the B terminal in series order, in ohms."""
    terminals = {}
    for device, (r0, r1, _) in enumerate(devices):
        for end, node in enumerate((r0, r1)):
            terminals.setdefault(net_of(node), []).append((device, end, node))
    by_net = {}
    for a, b, ohms in wires:
        by_net.setdefault(net_of(a), []).append((a, b, ohms))
        if net_of(b) != net_of(a):
            raise StudyError(f"wire resistor {a} {b} joins two nets")

    found = {}
    for number in range(1, len(cell.segments) + 1):
        first, last = cell.terminals(number)
        for port in (first, last):
            if port not in ports:
                raise StudyError(f"{port}: not a port of the extracted netlist")
            if len(terminals.get(port, [])) != 1:
                raise StudyError(f"{port}: {len(terminals.get(port, []))} device terminals, not 1")
        rows = []
        device, end, node = terminals[first][0]
        rows.append((first, resistance(by_net.get(first, []), first, node)))
        for link in range(1, cell.segments[number - 1] + 1):
            other = devices[device][1 - end]
            net = net_of(other)
            if net == last:
                break
            pair = [entry for entry in terminals.get(net, []) if entry[2] != other]
            if len(pair) != 1 or net in ports:
                raise StudyError(f"{first}: link net {net} after {link} segments has "
                                 f"{len(terminals.get(net, []))} device terminals, not 2")
            device, end, node = pair[0]
            rows.append((f"link {link}", resistance(by_net.get(net, []), other, node)))
        else:
            raise StudyError(f"{first}: does not reach {last} in {cell.segments[number - 1]} segments")
        if len(rows) != cell.segments[number - 1]:
            raise StudyError(f"{first}: reaches {last} through {len(rows)} segments, "
                             f"not {cell.segments[number - 1]}")
        rows.append((last, resistance(by_net.get(last, []), last, other)))
        found[number] = rows
    return found


def kit_figures(tech_file):
    """li sheet resistance, and the licon, mcon and via resistance of one cut, in ohms, from Magic's tech file."""
    # The nominal figures come first, ahead of the corner variants.
    text = tech_file.read_text()
    figures = {}
    for key, pattern in (("li", r"^\s*resist\s+\(allli\)/locali\s+(\d+)\s*$"),
                         ("licon", r"^\s*contact\s+pc,xpc\s+(\d+)\s*$"),
                         ("mcon", r"^\s*contact\s+mcon\s+(\d+)\s*$"),
                         ("via", r"^\s*contact\s+m2c\s+(\d+)\s*$")):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise StudyError(f"{tech_file}: no {key} figure")
        figures[key] = int(match.group(1)) / 1000
    return figures


def hand(canvas, kit, port):
    """Hand figure of the head under a terminal's pin, and the sum that gives it.

    The li is counted from the inner end of the slots to the middle of the mcon row, because the
    head's poly has several times li's sheet resistance and most of the current leaves it there.
    Each slot counts as as many kit licons (0.17 um square) as its area holds.
    """
    def shapes(name):
        return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[name]))).merged()

    metal, pin = canvas.pins[port][0]
    column = kdb.Region(kdb.Box(pin.left, canvas.bbox().bottom, pin.right, canvas.bbox().top))
    poly = [polygon.bbox() for polygon in (shapes("poly") & column).each()]
    if len(poly) != 1:
        raise StudyError(f"{port}: {len(poly)} segments under the pin")
    below = pin.center().y < poly[0].center().y
    slots = [polygon.bbox() for polygon in (shapes("licon") & column & kdb.Region(poly[0])).each()
             if (polygon.bbox().center().y < poly[0].center().y) == below]
    li = [polygon.bbox() for polygon in shapes("li").interacting(kdb.Region(slots[0])).each()] if slots else []
    mcon = [polygon.bbox() for polygon in (shapes("mcon") & kdb.Region(li[0])).each()] if li else []
    vias = [polygon.bbox() for polygon in (shapes("via") & kdb.Region(pin)).each()]
    if not slots or len(li) != 1 or not mcon or (metal == "met2") != bool(vias):
        raise StudyError(f"{port}: head wiring not found ({len(slots)} slots, {len(li)} li, "
                         f"{len(mcon)} mcon, {len(vias)} vias under a {metal} pin)")

    inner = slots[0].top if below else slots[0].bottom
    squares = abs(inner - mcon[0].center().y) / li[0].width()
    cuts = sum(slot.area() for slot in slots) / rule("licon.1") ** 2
    ohms = squares * kit["li"] + kit["licon"] / cuts + kit["mcon"] / len(mcon)
    sum_text = (f"{squares:.3f} sq x {kit['li']:g} + {kit['licon']:g}/{cuts:.1f} licon "
                f"+ {kit['mcon']:g}/{len(mcon)} mcon")
    if vias:
        ohms += kit["via"] / len(vias)
        sum_text += f" + {kit['via']:g}/{len(vias)} via"
    return ohms, sum_text


def currents(output, count):
    """Resistance of each resistor from the printed currents of an ngspice run with 1 V across it."""
    if "Compatibility modes selected: hs a" not in output:
        raise StudyError("ngspice did not read .spiceinit, so hsa is not in effect")
    found = dict(re.findall(r"^i\(v(\d+)\) = (\S+)", output, re.MULTILINE))
    if sorted(found) != [str(number) for number in range(1, count + 1)]:
        raise StudyError(f"ngspice printed currents for {sorted(found)}, not for 1 to {count}")
    ohms = []
    for number in range(1, count + 1):
        current = value(found[str(number)].lstrip("-"), found[str(number)])
        if not found[str(number)].startswith("-") or current == 0:
            raise StudyError(f"resistor {number}: current {found[str(number)]} A does not flow out of the source")
        ohms.append(1 / current)
    return ohms


def simulate(folder, name, cell, library):
    """Resistance of each resistor of the netlist at tt and 27 C, without wiring."""
    count = len(cell.segments)
    (folder / f"{name}.spice").write_text(netlist(name, cell))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "op.sp").write_text(DECK.format(
        name=name, lib=library, nodes=" ".join(f"a{number} 0" for number in range(1, count + 1)),
        sources="\n".join(f"V{number} a{number} 0 1" for number in range(1, count + 1)),
        currents=" ".join(f"i(V{number})" for number in range(1, count + 1))))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)})
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"error|warning", result.stdout + result.stderr, re.IGNORECASE):
        raise StudyError(f"{name}: ngspice failed, see {folder / 'ngspice.out'}")
    return currents(result.stdout, count)


def compare(where, extracted, ohms, sum_text):
    """The extracted figure against the hand figure, which it must be within a factor HAND_LIMIT of."""
    line = f"{where}: by hand {sum_text} = {ohms:.2f} ohm, extracted {extracted:.2f} ohm"
    if not ohms > 0 or not 1 / HAND_LIMIT <= extracted / ohms <= HAND_LIMIT:
        raise StudyError(f"{line}, not within a factor {HAND_LIMIT}")
    return line


def tree():
    root = Path(islib.__file__).resolve().parents[1]
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", "islib"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return f"{root} at {commit}" + (" with islib changed" if dirty else "")


def magic_setup(tools):
    """The kit's Magic folder and rc file, once every tool named is on PATH."""
    for tool in tools:
        if not shutil.which(tool):
            raise StudyError(f"{tool}: not found")
    kit_root = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic"
    rcfile = kit_root / "sky130A.magicrc"
    if not os.environ.get("PDK_ROOT") or not rcfile.is_file():
        raise StudyError(f"{rcfile}: not found (is PDK_ROOT set?)")
    return kit_root, rcfile


def fresh_folder(folder, mark_name):
    """Empty the run folder, but only one that an earlier run of the same study made."""
    mark = folder / mark_name
    if folder.exists():
        if not mark.exists():
            raise StudyError(f"{folder}: exists and is not a run folder of this study")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    mark.write_text("")


def extract(folder, name, canvas, rcfile):
    """Magic's RC extraction of a drawn cell in a new folder; returns the netlist's text."""
    folder.mkdir(parents=True)
    canvas.write(folder / f"{name}.gds")
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=f"{name}.gds", cell=name))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                            cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode or "extraction finished" not in result.stdout:
        raise StudyError(f"{name}: Magic failed, see {folder / 'magic.out'}")
    netlist = folder / f"{name}.spice"
    if not netlist.is_file():
        raise StudyError(f"{name}: Magic wrote no {netlist.name}, see {folder / 'magic.out'}")
    return netlist.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wiring.py")
    parser.add_argument("folder", type=Path, help="run folder, emptied first")
    args = parser.parse_args(argv)

    kit_root, rcfile = magic_setup(("magic", "ngspice", "git"))
    kit = kit_figures(kit_root / "sky130A.tech")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise StudyError(f"{library}: not found")

    fresh_folder(args.folder, ".res_wiring")
    results, bodies, check = {}, {}, None
    for name, cell in ARRAYS.items():
        folder = args.folder / name
        canvas = draw_cell(name, cell)
        ports, wires, devices = parse(extract(folder, name, canvas, rcfile), cell.model)
        if len(devices) != len(cell.order):
            raise StudyError(f"{name}: {len(devices)} kit resistors extracted, not {len(cell.order)}")
        results[name] = wiring(cell, ports, wires, devices)
        bodies[name] = simulate(folder, name, cell, library)

        if name == HAND_CELL:
            port = cell.terminals(1)[0]
            ohms, sum_text = hand(canvas, kit, port)
            check = compare(f"{name} {port}", results[name][1][0][1], ohms, sum_text)

    print(f"islib from {tree()}\n")
    print("| Array | Resistor | Wire | Ohms |\n|---|---|---|---|")
    for name, found in results.items():
        for number, rows in found.items():
            for wire, ohms in rows:
                print(f"| {name} | {number} | {wire} | {ohms:.2f} |")
    print("\n| Array | Resistor | Segments | Netlist at tt (ohm) | Wiring (ohm) | Ratio error (%) |")
    print("|---|---|---|---|---|---|")
    for name, found in results.items():
        segments = ARRAYS[name].segments
        totals = [bodies[name][number - 1] + sum(ohms for _, ohms in rows) for number, rows in found.items()]
        for number, rows in found.items():
            wire = sum(ohms for _, ohms in rows)
            error = (totals[number - 1] / totals[0] * segments[0] / segments[number - 1] - 1) * 100
            print(f"| {name} | {number} | {segments[number - 1]} | {bodies[name][number - 1]:.1f} | {wire:.2f} | "
                  f"{error:+.3f} |")
    print(f"\n{check}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        sys.exit(1)
