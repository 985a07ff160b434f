# ------------------------------------------------------------------------------------------
# test_model_blocks.py: the model's block runs stop on a failed operating point
# ------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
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


def test_good_operating_points(tmp_path):
    code, log = blocks(tmp_path)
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

