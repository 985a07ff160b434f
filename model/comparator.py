# ------------------------------------------------------------------------------------------
# comparator.py: fine comparator offset and each device's share of it
# ------------------------------------------------------------------------------------------
"""Fine comparator offset and each device's share of it, for the model.

The model draws a Pelgrom Vth offset for every device of each fine comparator and takes it to the
comparator's input through a sensitivity rho (V of input offset per V of Vth). rho comes from the
comparator's own offset search (benches/comp_offset.sp, 16 comparators at once): slot 0 holds
the nominal cell, slots 1..14 one copy each with one device's gate moved by SHIFT through a
series source (a Vth step seen by that device alone), and slot 15 the nominal cell again, as a
check that the search repeats. Every slot is fed through the same source resistance (the ring
tap and the delay resistor of phases 1 and 3, as the bench gives phase 1), so that the slots
differ only in the moved gate. rho = (offset of the copy - nominal offset) / SHIFT.

  python3 -m model.comparator deck NETLIST CELLS_OUT BODY_OUT   writes the cells and deck body
  python3 -m model.comparator read LOG                          prints the offsets it found
"""
import argparse
import re
import sys

from measure.table import MeasureError, run_cli

SHIFT = 0.02                                      # V on the moved gate
DEVICES = ["xm1", "xm2", "xr1", "xr2", "xp1", "xp2", "xl1", "xl2", "xl3", "xl4",
           "xk1", "xk2", "xmt", "xlt"]            # slots 1..14
CELL = "comparator_fine"
BENCH = "benches/comp_offset.sp"


def subckt(text, name):
    """Lines of .subckt NAME .. .ends (continuations joined)."""
    lines = text.replace("\n+", " ").splitlines()
    start = [i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", l, re.I)]
    if len(start) != 1:
        raise MeasureError(f"{len(start)} definitions of {name} in the netlist")
    end = next(i for i in range(start[0], len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start[0]:end + 1]


def variant(body, device):
    """The cell with DEVICE's gate behind a SHIFT source, as subckt CELL_DEVICE."""
    out = []
    found = False
    for line in body:
        w = line.split()
        if w and w[0].lower() == ".subckt":
            w[1] = f"{CELL}_{device}"
            out.append(" ".join(w))
        elif w and w[0].lower() == device:
            gate = w[2]
            w[2] = f"{gate}__sh"
            out.append(" ".join(w))
            out.append(f"vsh_{device} {gate}__sh {gate} {SHIFT}")
            found = True
        else:
            out.append(line)
    if not found:
        raise MeasureError(f"no device {device} in {CELL}")
    return out


def deck(netlist, cells_out, body_out):
    text = open(netlist).read()
    body = subckt(text, CELL)
    with open(cells_out, "w") as f:
        f.write(text.rstrip("\n") + "\n\n* copies of the fine comparator with one gate moved\n")
        for d in DEVICES:
            f.write("\n".join(variant(body, d)) + "\n")
    bench = open(BENCH).read()
    # every slot behind the same source: the ring tap and phase 1's equalising resistor
    m = re.search(r"^rp1\s+sp1\s+inp1\s+(\{rsrc\+[0-9.]+k\})\s*$", bench, flags=re.M)
    if not m:
        raise MeasureError(f"{BENCH}: no source resistor for phase 1")
    bench, n = re.subn(r"\{rsrc\+[0-9.]+k\}", m.group(1), bench)
    if n != 32:
        raise MeasureError(f"{BENCH}: {n} source resistors, expected 32")
    for slot, d in enumerate(DEVICES, start=1):
        pat = rf"^(x{slot}\s+inp{slot}\s+inn{slot}\s+clk\s+q{slot}\s+qb{slot}\s+vdd\s+0\s+){CELL}\s*$"
        bench, n = re.subn(pat, rf"\g<1>{CELL}_{d}", bench, flags=re.M)
        if n != 1:
            raise MeasureError(f"{BENCH}: no comparator instance for slot {slot}")
    with open(body_out, "w") as f:
        f.write(bench)


def read(log):
    """Offsets off0..off15 (V) that the search echoed; every one must be there."""
    found = {}
    for line in open(log):
        m = re.match(r"^off(\d+)\s*=\s*(\S+)\s*$", line)
        if m:
            found[int(m.group(1))] = float(m.group(2))
    missing = [i for i in range(16) if i not in found]
    if missing:
        raise MeasureError(f"{log}: no offset for slots {missing}")
    return [found[i] for i in range(16)]


def sensitivities(offsets):
    """(nominal offset V, {device: rho}); the two nominal slots must agree within a step."""
    if abs(offsets[15] - offsets[0]) > 1e-3:
        raise MeasureError(f"the nominal slots disagree: {offsets[0]} and {offsets[15]} V")
    nominal = offsets[0]
    return nominal, {d: (offsets[i + 1] - nominal) / SHIFT for i, d in enumerate(DEVICES)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("deck")
    d.add_argument("netlist")
    d.add_argument("cells_out")
    d.add_argument("body_out")
    r = sub.add_parser("read")
    r.add_argument("log")
    a = ap.parse_args()
    if a.cmd == "deck":
        deck(a.netlist, a.cells_out, a.body_out)
    else:
        nominal, rho = sensitivities(read(a.log))
        print(f"comp_offset_mv = {1e3 * nominal:.6g}")
        for k, v in rho.items():
            print(f"rho_{k} = {v:.6g}")


if __name__ == "__main__":
    run_cli(main)
