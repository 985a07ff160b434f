"""Reference of the umafold encoder, written from its rules (shared architecture,
"Thresholds and codes" and "Encoder"), not from the RTL.

Words are lists of bits, index = comparator number, so that nothing here shares
the RTL's bit tricks.

    python3 tests/encoder/reference.py OUTDIR   writes OUTDIR/vectors.hex and prints the count

vectors.hex: one vector a line, "FINE COARSE CODE" in hex (4, 1 and 2 digits).
"""
import os
import sys

NFINE = 16


def bits(word, n):
    return [(word >> i) & 1 for i in range(n)]


def word(bitlist):
    return sum(b << i for i, b in enumerate(bitlist))


def clean_fine(fold, p):
    """Fine latches at position p (0..15) of a fold: even fold 1 for s <= p, odd fold 0."""
    if fold % 2 == 0:
        return [1 if s <= p else 0 for s in range(NFINE)]
    return [0 if s <= p else 1 for s in range(NFINE)]


def ideal_words(k):
    """Fine and coarse words of an ideal converter at position k (any real k).

    Beyond the ring's crossings the fine code freezes; callers model that themselves.
    """
    n = int(k // 1)
    fold, p = n // 16, n % 16
    coarse = [1 if k >= 16 * (i + 1) else 0 for i in range(3)]
    return clean_fine(fold, p), coarse


def bubble_correct(fine):
    """3-input majority of each bit with its neighbours across the twisted wrap:
    below fine[0] is NOT fine[15], above fine[15] is NOT fine[0]."""
    out = []
    for s in range(NFINE):
        below = fine[s - 1] if s > 0 else 1 - fine[NFINE - 1]
        above = fine[s + 1] if s < NFINE - 1 else 1 - fine[0]
        out.append(1 if below + fine[s] + above >= 2 else 0)
    return out


def decode(fine, coarse):
    """Code 0..63 from a fine word (16 bits) and a coarse word (3 bits)."""
    fc = bubble_correct(fine)
    fine_parity = 1 - fc[0]                      # 1 = odd fold
    p = sum(1 for b in fc if b == fc[0]) - 1     # bits equal to fine[0], minus one
    cfold = sum(coarse)                          # ones of the coarse word, 0..3
    fold = cfold
    if cfold % 2 != fine_parity:
        fold = cfold + 1 if p < 8 else cfold - 1
    return min(63, max(0, 16 * fold + p))


def vectors():
    """(fine word, coarse word, code): every clean fine state (32) x every coarse word (8),
    then every single-bit bubble of each clean state x every coarse word."""
    clean = [clean_fine(fold, p) for fold in (0, 1) for p in range(NFINE)]
    out = []
    for f in clean:
        for c in range(8):
            out.append((word(f), c, decode(f, bits(c, 3))))
    for f in clean:
        for s in range(NFINE):
            g = list(f)
            g[s] ^= 1
            for c in range(8):
                out.append((word(g), c, decode(g, bits(c, 3))))
    return out


def write_vectors(outdir):
    os.makedirs(outdir, exist_ok=True)
    vec = vectors()
    path = os.path.join(outdir, "vectors.hex")
    with open(path, "w") as fh:
        for f, c, code in vec:
            fh.write(f"{f:04x} {c:01x} {code:02x}\n")
    return path, len(vec)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: reference.py OUTDIR")
    path, n = write_vectors(sys.argv[1])
    print(f"vectors = {n} ({path})")
