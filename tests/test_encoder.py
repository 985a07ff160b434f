"""Tests of the umafold encoder: its reference, the RTL and the synthesised netlist
against that reference (Icarus, exhaustive), the transistor netlist in ngspice, and
the d_cosim co-simulation.

    pytest tests/test_encoder.py          (about 2 minutes; the transistor run dominates)

A missing tool, a bench that did not run to its end, or a figure it did not print
fails the test; nothing is skipped.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "encoder"
BUILD = ROOT / "build" / "encoder"
sys.path.insert(0, str(TESTS))
import reference as ref  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/r3_cmc.osdi
""".format(osdi=PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi")

NVEC = 32 * 8 + 32 * 16 * 8      # clean states x coarse words, plus single bubbles


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not on PATH")
    return path


def run(cmd, cwd, timeout):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"timed out after {timeout} s: {' '.join(map(str, cmd))}")
    return p


def figures(text, done):
    """name = number lines of a bench's output; fails unless its end marker printed."""
    if done not in text:
        pytest.fail(f"bench did not finish ({done} missing):\n{text[-3000:]}")
    out = {}
    for name, val in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        out[name] = float(val)
    return out


# ---- the reference, against answers worked out by hand ---------------------------

def test_reference_ideal_converter():
    """An ideal ring and coarse thresholds give code floor(k) over the range."""
    for i in range(0, 64 * 8):
        k = i / 8
        fine, coarse = ref.ideal_words(k)
        assert ref.decode(fine, coarse) == math.floor(k), k


def test_reference_example_k32():
    fine, coarse = ref.ideal_words(32.5)
    assert fine == [1] + [0] * 15 and coarse == [1, 1, 0]
    assert ref.decode(fine, coarse) == 32
    # the fine word just below: odd fold, p = 15 (all zeros), coarse fold 1 -> 31
    fine, coarse = ref.ideal_words(31.5)
    assert fine == [0] * 16 and ref.decode(fine, coarse) == 31


def test_reference_coarse_error_up_to_8_lsb():
    """Bit synchronisation corrects coarse thresholds off by up to 8 LSB either way."""
    for shift in (-8, -7.5, -4, -1, 1, 4, 7.5, 8):
        for i in range(0, 64 * 4):
            k = i / 4
            fine, _ = ref.ideal_words(k)
            coarse = [1 if k >= 16 * (j + 1) + shift else 0 for j in range(3)]
            assert ref.decode(fine, coarse) == math.floor(k), (shift, k)
    # 9 LSB late is beyond it: k = 16.5 with the coarse threshold at 25 -> p 0, fold 0
    fine, _ = ref.ideal_words(16.5)
    assert ref.decode(fine, [0, 0, 0]) == 16      # fold parity still fixes it
    assert ref.decode(ref.ideal_words(24.5)[0], [0, 0, 0]) == 0   # p 8 -> fold below


def test_reference_frozen_states_clamp():
    """Beyond the range the fine code freezes near p 5 (even fold) above and p 9 (odd
    fold) below; with the coarse word saturated they give 63 and 0."""
    for p in range(0, 8):
        assert ref.decode(ref.clean_fine(4, p), [1, 1, 1]) == 63, p
    for p in range(8, 16):
        assert ref.decode(ref.clean_fine(-1, p), [0, 0, 0]) == 0, p
    # a bubbled coarse word counts its ones: 101 is fold 2
    assert ref.decode(ref.clean_fine(2, 3), [1, 0, 1]) == 35


def test_reference_twisted_wrap():
    """R1: majority across the closure uses NOT fine[15] and NOT fine[0]; every clean
    word passes unchanged (a plain circular majority would flip fine[0] at p = 0)."""
    for fold in (0, 1):
        for p in range(16):
            w = ref.clean_fine(fold, p)
            assert ref.bubble_correct(w) == w, (fold, p)
    w = ref.clean_fine(0, 0)
    plain = [1 if w[s - 1] + w[s] + w[(s + 1) % 16] >= 2 else 0 for s in range(16)]
    assert plain != w       # what R1 warns of


def test_reference_single_bubbles():
    """A single bubble leaves a clean word: the original, or one position off when the
    bubble sits within two bits of the transition (bits p - 1 and p pull it down,
    p + 1 and p + 2 pull it up, mod 16 on the twisted ring)."""
    clean = {tuple(ref.clean_fine(f, p)): 16 * f + p for f in (0, 1) for p in range(16)}
    shift = {15: -1, 0: -1, 1: 1, 2: 1}
    for w, pos in clean.items():
        for s in range(16):
            g = list(w)
            g[s] ^= 1
            c = tuple(ref.bubble_correct(g))
            assert c in clean, (w, s)
            assert (clean[c] - pos) % 32 == shift.get((s - pos) % 16, 0) % 32, (w, s)


def test_reference_vectors():
    vec = ref.vectors()
    assert len(vec) == NVEC
    assert all(0 <= code <= 63 for _, _, code in vec)
    assert {code for _, _, code in vec} == set(range(64))


# ---- Icarus: RTL and synthesised netlist against the reference ----------------------

@pytest.fixture(scope="session")
def vectors_file():
    path, n = ref.write_vectors(str(BUILD))
    assert n == NVEC
    return path


@pytest.fixture(scope="session")
def built():
    tool("yosys"), tool("iverilog"), tool("ngspice")
    p = run(["bash", str(ROOT / "flow" / "build_encoder.sh")], ROOT, 600)
    if p.returncode != 0:
        pytest.fail(f"flow/build_encoder.sh failed:\n{p.stdout}\n{p.stderr}")
    for f in ("encoder.v", "encoder.spice", "encoder_cosim.vvp"):
        if not (BUILD / f).is_file() or (BUILD / f).stat().st_size == 0:
            pytest.fail(f"build/encoder/{f} not made")
    return p.stdout


def run_bench(sources, vectors, tmp_path):
    tool("iverilog"), tool("vvp")
    image = tmp_path / "tb.vvp"
    p = run([tool("iverilog"), "-g2012", "-s", "encoder_tb", "-o", str(image)]
            + [str(s) for s in sources] + [str(TESTS / "encoder_tb.sv")], tmp_path, 300)
    if p.returncode != 0:
        pytest.fail(f"iverilog failed:\n{p.stderr}")
    p = run([tool("vvp"), "-n", str(image), f"+vectors={vectors}"], tmp_path, 300)
    fig = figures(p.stdout, "DONE")
    print(p.stdout[-2000:])
    for name in ("vectors", "checked", "failures", "unknown_outputs", "reset_checks",
                 "discriminating"):
        assert name in fig, f"{name} not printed"
    assert fig["vectors"] == NVEC
    assert fig["checked"] == NVEC + 8           # stream, 4 reset checks, pulse block
    assert fig["reset_checks"] == 6
    assert fig["discriminating"] > NVEC / 2     # the 2-cycle latency is pinned
    assert fig["unknown_outputs"] == 0
    assert fig["failures"] == 0, p.stdout


def test_rtl_exhaustive(vectors_file, tmp_path):
    run_bench([ROOT / "rtl" / "encoder.sv"], vectors_file, tmp_path)


def test_gate_level_exhaustive(built, vectors_file, tmp_path):
    """The netlist that becomes encoder.spice, with the kit's Verilog cell models."""
    run_bench([BUILD / "encoder.v", CELLS / "verilog" / "sg13g2_stdcell.v",
               CELLS / "verilog" / "sg13g2_udp.v"], vectors_file, tmp_path)


# ---- ngspice: transistor netlist and co-simulation -----------------------------------

def spice_deck(name, tmp_path, done, timeout):
    ngspice = tool("ngspice")
    deck = (TESTS / name).read_text().replace("$ROOT", str(ROOT))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / name).write_text(deck)
    p = run([ngspice, "-b", name], tmp_path, timeout)
    fig = figures(p.stdout, done)
    print("\n".join(f"{k} = {v:g}" for k, v in fig.items()))
    return fig


EXPECT = {"code_reset": 0, "code_before_a": 0, "code_a": 37, "code_a_held": 37,
          "code_b": 26, "code_b_held": 26, "bad_levels": 0, "meas_failed": 0}


def test_netlist_check_tt(built, tmp_path):
    spice = (BUILD / "encoder.spice").read_text()
    assert ".subckt umafold_encoder CLK RST_N FINE0 " in spice
    fig = spice_deck("netlist_check.sp", tmp_path, "NETLIST_CHECK_DONE", 900)
    for k, v in EXPECT.items():
        assert fig.get(k) == v, (k, fig.get(k))
    assert 10 < fig["p_uw"] < 2000           # a sane supply power, clock-dominated


def test_cosim_check(built, tmp_path):
    fig = spice_deck("cosim_check.sp", tmp_path, "COSIM_CHECK_DONE", 120)
    for k, v in EXPECT.items():
        assert fig.get(k) == v, (k, fig.get(k))
    # bridges and d_cosim at 20 ps each, not the 1 ns defaults
    assert 30 < fig["dout_delay_ps"] < 200
