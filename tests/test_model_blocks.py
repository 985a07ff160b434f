# ------------------------------------------------------------------------------------------
# test_model_blocks.py: the model's block runs and their sizes for the mismatch
# ------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ["ladder", "bias", "preamp", "string", "folder", "ring"]
PLANTED = ROOT / "tests" / "cases" / "blocks_no_op.sp"

# typical corner, as signoff writes it for a command bench
HEADER = f""".lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.option seed=1 reltol=1e-4 method=gear
.temp 25
"""
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {MODELS}/osdi/psp103.osdi
osdi {MODELS}/osdi/r3_cmc.osdi
"""


def blocks(tmp_path, extra=""):
    """model/blocks.sp through benches/deck.sh at tt on the cells' schematics: (exit, log)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    if not (MODELS / "models" / "cornerMOSlv.lib").is_file():
        pytest.fail(f"no IHP SG13G2 models under {MODELS}")
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(
        "".join((ROOT / "cells" / f"{c}.spice").read_text() for c in CELLS))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", dir=str(tmp_path), root=str(ROOT))
    script = ('source benches/deck.sh; make_deck model/blocks.sp blocks.sp "$dir/cells.spice" '
              '"$1" && run_deck blocks')
    try:
        p = subprocess.run(["bash", "-c", script, "blocks", extra], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail("model/blocks.sp took over 300 s")
    return p.returncode, (tmp_path / "blocks.log").read_text()


def transfers(log):
    """The string's and ring's transfer entries that carry a number."""
    return re.findall(r"^w[sr] \d+ \d+ = [-+0-9.eE]+$", log, re.M)


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    path = tmp_path_factory.mktemp("blocks")
    code, log = blocks(path)
    return path, code, log


def test_good_operating_points(good_run):
    _, code, log = good_run
    assert code == 0, log[-3000:]
    assert "blocks done" in log
    assert len(transfers(log)) == 19 * 12 + 16 * 4


def test_planted_operating_point_stops_the_run(tmp_path):
    code, log = blocks(tmp_path, PLANTED.read_text())
    assert code != 0
    assert "blocks done" not in log
    assert re.search(r"^ws \d+ 4 = ", log, re.M)          # source 4 ran before the failure
    # without the check ngspice runs on, echoes "ws m 5 = " blank and exits 0
    assert not re.search(r"^ws \d+ 5 = ", log, re.M)



# ---- sizes for the mismatch ---------------------------------------------------------------

def fit(path, netlist, *extra):
    return subprocess.run([sys.executable, "-m", "model.fit", str(path), str(netlist), "--static",
                           *map(str, extra)], cwd=ROOT, capture_output=True, text=True)


def renamed(text, cell):
    """CELL's devices renamed X0, X1, ... as an extraction names them."""
    out, inside, n = [], False, 0
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {cell} "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and re.match(r"x\w+\s", line, re.I):
            line, n = re.sub(r"^x\w+", f"X{n}", line, flags=re.I), n + 1
        out.append(line)
    return "\n".join(out) + "\n"


def test_sizes_from_the_schematic(good_run):
    path, code, _ = good_run
    assert code == 0
    schematic = path / "cells.spice"
    extracted = path / "extracted.spice"
    extracted.write_text(renamed(schematic.read_text(), "folder"))
    plain = fit(path, schematic)
    assert plain.returncode == 0, plain.stderr
    assert re.search(r"^fold_pair_vt [0-9.e-]+$", plain.stdout, re.M)
    assert fit(path, extracted).returncode != 0
    sized = fit(path, extracted, "--sizes", schematic)
    assert sized.returncode == 0, sized.stderr
    assert sized.stdout == plain.stdout


def test_sizes_missing_or_garbled(good_run):
    path, _, _ = good_run
    assert fit(path, path / "cells.spice", "--sizes", path / "none.spice").returncode == 2
    assert fit(path, path / "cells.spice", "--sizes").returncode == 2
