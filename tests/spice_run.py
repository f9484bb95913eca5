"""ngspice runs of the cells' netlists with the kit set up as the sign-off sets it up."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from islib import cells

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def run(tmp_path, deck):
    path = tmp_path / "check.sp"
    path.write_text(deck)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(tmp_path)}
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, result.stderr
    assert "Compatibility modes selected: hs a" in result.stdout, result.stdout
    return result.stdout


def values(output, names):
    found = dict(re.findall(r"^(\S+) = (\S+)", output, re.MULTILINE))
    assert set(names) <= set(found), output
    return {name: float(found[name]) for name in names}


def setting(tmp_path, name):
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(cells.netlist(name))
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    return {"name": name, "lib": lib, "netlist": netlist}


def post(module, folder):
    """A post script of islib.measure as signoff starts it, from the project's root, with no
    site-packages so that only the standard library is there."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-S", "-m", f"islib.measure.{module}"],
                          cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True,
                          env=environment)
