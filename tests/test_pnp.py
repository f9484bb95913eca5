import math
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from islib import cells
from islib.checks.rings import Shapes, check
from islib.pnp import MODELS, PnpArray, sites

from fields import assert_refused
from geometry import region
from spice_run import run

PNP_CELLS = sorted(name for name, cell in cells.CELLS.items() if isinstance(cell, PnpArray))

# Listed misses of the delta-V_BE case, by cell. The kit's model of the 0.68 um device has
# an emission coefficient of 1.028, so its delta-V_BE sits 1.4 mV above n kT/q ln 8 and
# 2.9 mV above kT/q ln 8 at 1 uA.
DVBE_MISSES = {"pnp_1x8"}

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def make(**changes):
    fields = dict(emitter=0.68)
    fields.update(changes)
    return PnpArray(**fields)


# fields

@pytest.mark.parametrize("value", [0.675, 0.685, 3.395, 3.405, 1.0])
def test_emitter_the_kit_does_not_have(value):
    with pytest.raises(ValueError, match=rf"^emitter: {value} um is not one of the kit's pnp_05v5 emitters"):
        make(emitter=value)


@pytest.mark.parametrize("value", [0.68, 0.6801, 3.4, 3.40])
def test_emitter_the_kit_has(value):
    assert make(emitter=value).emitter in MODELS


@pytest.mark.parametrize("value", [(1, 4), (8, 1), (2, 16), [1, 8], (True, 8), (1, 8, 1), "1:8"])
def test_ratio_other_than_1_8(value):
    with pytest.raises(ValueError, match="^ratio: .* is not 1:8"):
        make(ratio=value)


@pytest.mark.parametrize("value", [0, 3])
def test_dummies_just_past_limit(value):
    assert_refused(make, "dummies", value, "1 to 2")


@pytest.mark.parametrize("field, value", [
    ("emitter", "0.68"), ("emitter", None), ("emitter", True), ("emitter", float("nan")),
    ("dummies", 1.5), ("dummies", True), ("kit", 7),
])
def test_garbled_type(field, value):
    with pytest.raises(ValueError, match=f"^{field}:"):
        make(**{field: value})


def test_unknown_kit():
    with pytest.raises(ValueError, match="kit: 'nokit' is not installed"):
        make(kit="nokit")


def test_frozen():
    with pytest.raises(AttributeError):
        make().emitter = 3.4


# placement and netlist

def test_grid_puts_the_1_in_the_centre_of_a_dummy_ring():
    assert make().grid == tuple(tuple(row.split()) for row in
                                ("D D D D D", "D B B B D", "D B A B D", "D B B B D", "D D D D D"))
    grid = make(dummies=2).grid
    assert len(grid) == 7 and grid[3][3] == "A"
    assert sum(row.count("D") for row in grid) == 40


@pytest.mark.parametrize("dummies, count", [(1, 16), (2, 40)])
def test_netlist_lists_every_device_as_collector_base_emitter(dummies, count):
    array = make(emitter=3.4, dummies=dummies)
    lines = array.instances()
    assert len(lines) == 9 + count
    assert all(line.endswith(" sky130_fd_pr__pnp_05v5_W3p40L3p40") for line in lines)
    nets = [tuple(line.split()[1:4]) for line in lines]
    assert nets.count(("VSS", "B", "E1")) == 1
    assert nets.count(("VSS", "B", "E8")) == 8
    assert nets.count(("VSS", "VSS", "VSS")) == count
    assert not any("m=" in line for line in lines)


# layout

@pytest.fixture(scope="module", params=PNP_CELLS)
def drawn(request, tmp_path_factory):
    name = request.param
    canvas = cells.draw(name)
    path = tmp_path_factory.mktemp(name) / f"{name}.gds"
    canvas.write(path)
    return name, canvas, path


def emitters(canvas):
    return sorted((polygon.bbox() for polygon in (region(canvas, "diff") & region(canvas, "psdm")).each()),
                  key=lambda box: (box.bottom, box.left))


def test_every_device_has_the_kit_emitter(drawn):
    name, canvas, _ = drawn
    array = cells.CELLS[name]
    found = emitters(canvas)
    size = round(array.emitter * 1000)
    assert len(found) == len(array.instances())
    assert {(box.width(), box.height()) for box in found} == {(size, size)}


def test_devices_sit_at_one_pitch_each_in_a_well_of_its_own(drawn):
    name, canvas, _ = drawn
    array = cells.CELLS[name]
    layout = sites(array)
    centres = [box.center() for box in emitters(canvas)]
    xs = sorted({point.x for point in centres})
    ys = sorted({point.y for point in centres})
    assert {b - a for a, b in zip(xs, xs[1:])} == {layout.pitch}
    assert {b - a for a, b in zip(ys, ys[1:])} == {layout.pitch}
    wells = region(canvas, "nwell")
    assert wells.count() == len(centres)
    assert (wells - region(canvas, "pnpid")).is_empty()
    assert wells.space_check(1270).is_empty()


def test_every_emitter_is_on_its_own_net(drawn):
    name, canvas, _ = drawn
    layout = kdb.Layout()
    layout.read(str(drawn[2]))
    shapes = Shapes(layout, layout.top_cell())
    label_net = {text: net for text, net in shapes.label_nets()}
    grid = cells.CELLS[name].grid
    emitter_net = {"A": "E1", "B": "E8", "D": "VSS"}
    pitch = sites(cells.CELLS[name]).pitch
    origin = emitters(canvas)[0].center()
    for row_index, row in enumerate(grid):
        for column, label in enumerate(row):
            point = kdb.Point(origin.x + column * pitch, origin.y + row_index * pitch)
            assert shapes.net_at("li", point) == label_net[emitter_net[label]], (column, row_index)
    assert len({label_net[port] for port in ("E1", "E8", "B", "VSS")}) == 4


def test_collector_and_base_rings_pass_the_ring_check(drawn):
    name, _, path = drawn
    rings = cells.CELLS[name].rings()
    assert [ring.kind for ring in rings].count("ntap") == len(cells.CELLS[name].instances())
    assert check(path, rings) == []


def test_ring_check_sees_a_base_ring_tied_to_the_wrong_net(drawn):
    name, _, path = drawn
    rings = cells.CELLS[name].rings()
    active = next(index for index, ring in enumerate(rings) if ring.net == "B")
    rings[active] = rings[active].__class__(**{**rings[active].__dict__, "net": "VSS"})
    problems = check(path, rings)
    assert len(problems) == 1 and "is not tied to a VSS label" in problems[0]


# delta V_BE of the 1 against the 8 at equal emitter currents

DVBE_DECK = """delta V_BE of {name}
.lib {lib} tt
.include {netlist}
.temp {temperature}
Xarray e1 e8 0 0 {name}
Ione 0 e1 {current}
Ieight 0 e8 {current}
.control
op
print v(e1)-v(e8)
.endc
.end
"""

CURRENT = 1e-6
TEMPERATURE = 27.0


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def delta_vbe(folder, name):
    netlist = folder / f"{name}.spice"
    netlist.write_text(cells.netlist(name))
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = DVBE_DECK.format(name=name, lib=lib, netlist=netlist, temperature=TEMPERATURE, current=CURRENT)
    output = run(folder, deck)
    match = re.search(r"^v\(e1\)-v\(e8\) = (\S+)", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


@pytest.fixture(scope="module", params=PNP_CELLS)
def measured(request, tmp_path_factory):
    name = request.param
    return name, delta_vbe(tmp_path_factory.mktemp(f"dvbe_{name}"), name)


def test_hand_figure():
    # 25.865 mV at 300.15 K, times ln 8 = 2.0794
    assert thermal_voltage(27) * math.log(8) == pytest.approx(53.78e-3, abs=0.01e-3)


def test_delta_vbe_is_kt_over_q_ln_8(measured):
    name, found = measured

    # a swapped ratio reads negative
    assert found > 0
    error = found - thermal_voltage(TEMPERATURE) * math.log(8)
    if name in DVBE_MISSES:
        assert abs(error) > 2e-3, f"listed miss {name} now passes: {found * 1e3:.2f} mV"
        pytest.xfail(f"listed miss: {name} reads {found * 1e3:.2f} mV, {error * 1e3:+.2f} mV from kT/q ln 8")
    assert abs(error) <= 2e-3, f"{found * 1e3:.2f} mV"


def emission_coefficient(text, model):
    """nf of a kit subcircuit's model: a number, or a number times one of the subcircuit's parameters."""
    body = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError(f"{model}: no subcircuit in the model file")
    found = re.findall(r"\bnf\s*=\s*'([^']*)'", body.group(0))
    if len(found) != 1:
        raise ValueError(f"{model}: {len(found)} nf statements, where one is needed")
    factors = found[0].split("*")
    value = 1.0
    for factor in factors:
        factor = factor.strip()
        if re.fullmatch(r"[0-9.]+(e[-+]?\d+)?", factor):
            value *= float(factor)
            continue
        parameter = re.findall(rf"\b{re.escape(factor)}\s*=\s*([0-9.]+(?:e[-+]?\d+)?)\b", body.group(0))
        if len(parameter) != 1:
            raise ValueError(f"{model}: nf factor {factor!r} is not one number")
        value *= float(parameter[0])
    return value


def kit_models():
    return (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_bjt.spice").read_text()


def test_delta_vbe_follows_the_model_emission_coefficient(measured):
    name, found = measured
    nf = emission_coefficient(kit_models(), cells.CELLS[name].model)
    assert 1.0 <= nf < 1.05
    assert found == pytest.approx(nf * thermal_voltage(TEMPERATURE) * math.log(8), abs=2e-3)


def test_emission_coefficients_of_the_kit():
    text = kit_models()
    assert emission_coefficient(text, MODELS[0.68]) == pytest.approx(1.028)
    assert emission_coefficient(text, MODELS[3.4]) == pytest.approx(1.0009)


@pytest.mark.parametrize("text, error", [
    ("", "no subcircuit"),
    (".subckt sky130_fd_pr__pnp_05v5_W0p68L0p68 c b e\n+ bf = 19\n.ends\n", "0 nf statements"),
    (".subckt sky130_fd_pr__pnp_05v5_W0p68L0p68 c b e\n+ nf = '1.0*k'\n.ends\n", "not one number"),
    (".subckt sky130_fd_pr__pnp_05v5_W0p68L0p68 c b e\n+ nf = '1.0'\n+ nf = '1.1'\n.ends\n", "2 nf statements"),
])
def test_emission_coefficient_refuses_a_garbled_file(text, error):
    with pytest.raises(ValueError, match=error):
        emission_coefficient(text, MODELS[0.68])
