import os
import re
import shutil
import subprocess

import pytest

from islib import cells

# the kit set up as the sign-off sets it up
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

DECK = """netlist check of {name}
.lib {lib} tt
.include {netlist}
Xarray d g s b {name}
Xfinger fd g s b {model} L={l} W={w} nf=1
Vd d s {vds}
Vfd fd s {vds}
Vg g s {vgs}
Vs s 0 {vs}
Vb b 0 {vb}
.control
op
print i(Vd) i(Vfd) i(Vb)
.endc
.end
"""


def run_op(tmp_path, name):
    mos = cells.CELLS[name]
    sign = -1 if mos.is_p else 1
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(cells.netlist(name))
    deck = tmp_path / "op.sp"
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    deck.write_text(DECK.format(name=name, lib=lib, netlist=netlist, model=mos.model, l=mos.l, w=mos.w,
                                vds=sign * 0.9, vgs=sign * 1.8, vs=0.9 if mos.is_p else 0,
                                vb=1.8 if mos.is_p else 0))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(tmp_path)}
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, result.stderr
    assert "Compatibility modes selected: hs a" in result.stdout, result.stdout
    values = dict(re.findall(r"^(i\(\w+\)) = (\S+)", result.stdout, re.MULTILINE))
    assert set(values) == {"i(vd)", "i(vfd)", "i(vb)"}, result.stdout
    return {key: float(value) for key, value in values.items()}


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_array_conducts_as_its_fingers(tmp_path, name):
    """The array carries exactly fingers x multiplier times one finger's current, in the same direction."""
    mos = cells.CELLS[name]
    current = run_op(tmp_path, name)
    assert abs(current["i(vfd)"]) > 1e-5
    assert current["i(vd)"] == pytest.approx(mos.active * current["i(vfd)"], rel=1e-3)
