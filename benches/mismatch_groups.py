# ------------------------------------------------------------------------------------------
# mismatch_groups.py: leaf cells with mismatch on one device group
# ------------------------------------------------------------------------------------------
"""Writes the schematic leaf cells with mm_ok=0 on every kit device outside the kept group.

    python3 benches/mismatch_groups.py OUT CELL_FILE... [--keep CELL:REGEX ...]

A device is kept (its mismatch stays on) when its subcircuit is CELL and its instance name
matches REGEX in full. Every --keep rule must match at least one device, so a renamed device
never leaves a group silently empty. With no --keep every device loses its mismatch (the
nominal transfer under the mismatch libraries).
"""
import argparse
import re
import sys

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}


class GroupError(ValueError):
    """A cell file or rule that can't be applied."""


def parse_rule(text):
    cell, sep, pattern = text.partition(":")
    if not sep or not cell or not pattern:
        raise GroupError(f"--keep {text!r}: expected CELL:REGEX")
    return cell.lower(), re.compile(pattern, re.I)


def join_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mask(text, rules, used):
    """The cell text with mm_ok=0 on kit devices not kept by rules; marks used rules."""
    out = []
    cell = None
    for line in join_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if len(words) < 2:
                raise GroupError(f"a .subckt line without a name: {line!r}")
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        elif head.startswith("x") and MODELS & {w.lower() for w in words[1:]}:
            if cell is None:
                raise GroupError(f"a device outside any subcircuit: {line!r}")
            if any(re.search(r"\bmm_ok\s*=", w, re.I) for w in words):
                raise GroupError(f"{cell}.{words[0]}: mm_ok already set")
            kept = [i for i, (c, p) in enumerate(rules) if c == cell and p.fullmatch(words[0])]
            used.update(kept)
            if not kept:
                line += " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--keep", action="append", default=[])
    a = ap.parse_args(argv)
    try:
        rules = [parse_rule(r) for r in a.keep]
        used = set()
        text = ""
        for path in a.cells:
            with open(path) as f:
                text += mask(f.read(), rules, used)
        unused = [a.keep[i] for i in range(len(rules)) if i not in used]
        if unused:
            raise GroupError(f"rules that keep no device: {unused}")
    except (GroupError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    with open(a.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
