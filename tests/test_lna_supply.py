import sys
from pathlib import Path

import pytest

from spice_run import run, values

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "device_noise"))

import noise  # noqa: E402

NAMES = ["idd_ma", "v_ibias", "v_ib2", "v_rfout", "v_rfin", "i_rfin_ua", "v_x1", "v_s2", "v_vg2"]


def supply(tmp_path, corner):
    """The supply bench on cells/lna.spice, with the corner's models as the sign-off composes them.

    signoff defines vdd as a .param and includes the cells after the title; the same is done here.
    """
    title, body = (ROOT / "benches" / "supply.sp").read_text().split("\n", 1)
    temperature = noise.CORNERS[corner][3]
    setup = (f"{noise.corner_header(corner)}\n.temp {temperature}\n.param vdd=1.8\n"
             f".include {ROOT / 'cells' / 'lna.spice'}\n")
    return values(run(tmp_path, f"{title}\n{setup}{body}"), NAMES)


@pytest.mark.parametrize("corner", sorted(noise.CORNERS))
def test_pins_at_every_corner(tmp_path, corner):
    found = supply(tmp_path, corner)
    assert found["v_ibias"] <= 1.8 - 0.3
    assert found["v_ib2"] <= 1.8 - 0.3
    assert found["v_rfout"] >= 0.85
    assert abs(found["v_rfin"]) <= 10e-3
    assert abs(found["i_rfin_ua"]) <= 0.01
    assert found["idd_ma"] <= 15
