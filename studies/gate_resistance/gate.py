"""Gate resistance of mos_n_w4 strapped at one end and at both, from Magic's RC extraction."""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "res_wiring"))
from wiring import StudyError, extract, fresh_folder, magic_setup, net_of, parse, resistance, tree  # noqa: E402

from islib.cells import CELLS, draw_cell  # noqa: E402
from islib.mos import gate_finger, gate_resistance, poly_figures  # noqa: E402

CELL = "mos_n_w4"
CASES = {f"{CELL}_ends{ends}": replace(CELLS[CELL], gate_ends=ends) for ends in (1, 2)}
GATE = "G"
SINK = "gates"


def gate_ohms(ports, wires, devices, active):
    """Resistance from the gate pin to the gate terminals of the active devices, tied together."""
    if GATE not in ports:
        raise StudyError(f"{GATE}: not a port of the extracted netlist")
    gates = {gate for _, gate, _, _ in devices if net_of(gate) == GATE}
    if len(gates) != active:
        raise StudyError(f"{len(gates)} gate terminals on {GATE}, not {active}")
    for a, b, _ in wires:
        if net_of(a) != net_of(b):
            raise StudyError(f"wire resistor {a} {b} joins two nets")
    on_gate = [(a, b, ohms) for a, b, ohms in wires if net_of(a) == GATE]
    reached = {node for a, b, _ in on_gate for node in (a, b)}
    missing = sorted(gates - reached)
    if missing:
        raise StudyError(f"{GATE}: no wire resistor reaches {', '.join(missing)}")
    tied = [(SINK if a in gates else a, SINK if b in gates else b, ohms) for a, b, ohms in on_gate]
    return resistance([wire for wire in tied if wire[0] != wire[1]], GATE, SINK)


def centred(mos, sheet, contact):
    """Hand figures with each finger's gate lumped at the middle of its channel, as Magic has it."""
    finger = gate_finger(mos)
    half = sheet * finger.w / finger.l / 2
    top = contact + sheet * finger.top / finger.l + half
    bottom = contact + sheet * finger.bottom / finger.l + half
    return top / mos.active, top * bottom / (top + bottom) / mos.active


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gate.py")
    parser.add_argument("folder", type=Path, help="run folder, emptied first")
    args = parser.parse_args(argv)

    kit_root, rcfile = magic_setup(("magic", "git"))
    sheet, contact = poly_figures(kit_root / "sky130A.tech")

    fresh_folder(args.folder, ".gate_resistance")

    rows = []
    for name, cell in CASES.items():
        text = extract(args.folder / name, name, draw_cell(name, cell), rcfile)
        ports, wires, devices = parse(text, cell.model, terminals=4)
        if len(devices) != cell.gates:
            raise StudyError(f"{name}: {len(devices)} devices extracted, not {cell.gates}")
        extracted = gate_ohms(ports, wires, devices, cell.active)
        hand = gate_resistance(cell, sheet, contact)
        lumped = centred(cell, sheet, contact)[cell.gate_ends - 1]
        rows.append((name, cell.gate_ends, hand.one_end if cell.gate_ends == 1 else hand.two_ends, lumped, extracted))

    print(f"islib from {tree()}")
    print(f"poly {sheet:g} ohm/sq, licon on poly {contact:g} ohm, from {kit_root / 'sky130A.tech'}\n")
    print("| Case | Gate ends | By hand, distributed (ohm) | By hand, gate at the channel's middle (ohm) "
          "| Magic (ohm) |")
    print("|---|---|---|---|---|")
    for name, ends, hand, lumped, extracted in rows:
        print(f"| {name} | {ends} | {hand:.2f} | {lumped:.2f} | {extracted:.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, ValueError) as error:
        print(f"gate.py: {error}", file=sys.stderr)
        sys.exit(1)
