# ------------------------------------------------------------------------------------------
# fit.py: the model's parameters from its block runs
# ------------------------------------------------------------------------------------------
"""The model's parameters from its block runs at one corner, and its mismatch sigmas.

  python3 -m model.fit DIR NETLIST [--static] [--sizes SCHEMATIC] > DIR/model_params.txt

DIR holds what model/params.sh ran: blocks.log and blocks_*.txt (model/blocks.sp), ac_*.txt
(model/ac.sp) and comp.log (the comparator search, model/comparator.py); with --static, blocks.*
alone (the static model of the encoder's bench). NETLIST is the netlist
that those runs read: device sizes come from it, or from SCHEMATIC where NETLIST holds leaves
extracted finger by finger under other names, and Pelgrom coefficients from the kit's mismatch
libraries under PDK_ROOT. The output is one `name value` line a parameter, in the order that
model/umafold_model.sv reads them; a missing or unreadable figure stops it with an error.

Fits:
  preamp   its open-output transfer v(u) over +-0.64 V (every quad's input range), on the model's
           grid; a tanh v = a vp tanh(u / vp) fitted within +-0.2 V gives the gain a and the width
           vp (Id/gm = vp/2) that the mismatch terms and the noise estimate use
  folder   one pair's transfer g(u) with the others steered, over +-0.5 V, on the model's grid;
           its tanh fit within +-0.2 V the same way
  poles    the string tap at k = 32 from the pins: its -3 dB frequency f_p, the pole ahead of
           the folders (tau_pre = 1 / (2 pi f_p)); each fine signal's response from the pins: its
           -3 dB frequency f_s and group delay tg_s at the lowest frequency, at its own crossing
           nearest mid-scale. The fold pole takes
           the rest of the fine signals' mean bandwidth f: 1/f_f^2 = 1/f^2 - 1/f_p^2, as two
           real poles combine; each fine signal keeps the delay tg_s - tau_pre - tau_fold after
           it, and the coarse input the delay of its response less tau_pre
  input    the pins' response to the source, a pole of tau_in = R (200 fF + pins) from its phase
  ripple   each inner quad's reference against vd at the pins at 25 MHz, at its threshold
           (model/ripple.sp): kappa_q = Im(H_q) / omega, the reference's move per V/s of slope
  noise    input-referred density of a preamp plus a folder pair over the preamp gain squared, at
           100 MHz, over the fold pole's noise bandwidth (pi/2 f): a .noise estimate
"""
import math
import os
import re
import sys

import numpy as np

from measure.table import MeasureError, read_table, run_cli
from model import comparator

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")


# ---- reading ------------------------------------------------------------------------------
def echoed(log):
    """`name = value` and `name i j = value` lines of a log, as a dict (keys with spaces)."""
    out = {}
    for line in open(log):
        m = re.match(r"^([a-z_]+[a-z0-9_]*(?: \d+)*) = (\S+)\s*$", line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{log}: not a number: {line.strip()!r}") from None
    return out


def need(d, key, where):
    if key not in d or not math.isfinite(d[key]):
        raise MeasureError(f"{where}: no figure {key!r}")
    return d[key]


def kit_param(path, name):
    m = re.search(rf"{name}\s*=\s*([0-9.eE+-]+)", open(path).read())
    if not m:
        raise MeasureError(f"{path}: no {name}")
    return float(m.group(1))


# ---- netlist sizes ------------------------------------------------------------------------
def si(word):
    m = re.fullmatch(r"([0-9.eE+-]+)([munpf]?)", word)
    if not m:
        raise MeasureError(f"not a size: {word!r}")
    return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]


def devices(netlist, cell):
    """{name: (model, nodes, {param: value})} of CELL's devices in NETLIST."""
    out = {}
    for line in comparator.subckt(open(netlist).read(), cell)[1:-1]:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        params = dict(p.split("=", 1) for p in w if "=" in p)
        plain = [x for x in w if "=" not in x]
        out[w[0].lower()] = (plain[-1], plain[1:-1], {k.lower(): si(v) for k, v in params.items()})
    return out


class Pelgrom:
    """Sigmas of the kit's local mismatch for a device of given sizes (SI units)."""

    def __init__(self):
        mos = os.path.join(KIT, "sg13g2_moslv_mismatch.lib")
        res = os.path.join(KIT, "resistors_mod_mismatch.lib")
        self.mos = {t: {k: kit_param(mos, f"sg13g2_lv_{t}_{k}_mm") for k in ("delvto", "factuo", "dw", "dl")}
                    for t in ("nmos", "pmos")}
        text = open(res).read()
        block = text[text.index(".subckt rppd"):text.index(".ends rppd")]
        self.rppd = {k: float(re.search(rf"smm_{k}=([0-9.eE+-]+)", block).group(1)) for k in ("rsh", "w", "l")}

    def mos_sigmas(self, model, p):
        """(sigma Vth in V, sigma beta / beta) of one sg13_lv instance."""
        t = "nmos" if "nmos" in model else "pmos"
        c = self.mos[t]
        w, l, m = p["w"], p["l"], p.get("m", 1.0)
        area = m * w * l * 1e12
        vt = c["delvto"] / math.sqrt(area)
        beta = math.sqrt((c["factuo"] / math.sqrt(area)) ** 2 + (c["dw"] / w) ** 2 + (c["dl"] / l) ** 2)
        return vt, beta

    def rppd_sigma(self, p):
        """sigma dR / R of one rppd (r3_cmc: rsh in % um, w and l in um^1.5)."""
        w, l = p["w"] * 1e6, p["l"] * 1e6
        rsh = self.rppd["rsh"] / 100 / math.sqrt(w * l)
        dw = self.rppd["w"] / math.sqrt(l) / w
        dl = self.rppd["l"] / math.sqrt(w) / l
        return math.sqrt(rsh ** 2 + dw ** 2 + dl ** 2)


# ---- fits ---------------------------------------------------------------------------------
PRE_GRID = np.linspace(-0.64, 0.64, 321)      # the model's preamp table (umafold_model.sv)
FOLD_GRID = np.linspace(-0.5, 0.5, 501)       # and its folder-pair table


def block_transfer(path, grid, prefix, add):
    """A block's swept transfer: PREFIX_gain, _width, _fit_rms of its tanh fit within +-0.2 V,
    then PREFIX_tab_i on the model's grid; returns the gain."""
    t = read_table(path, 2, 100)
    centre = np.abs(t[:, 0]) <= 0.2 + 1e-9
    gain, width, rms = tanh_fit(t[centre, 0], t[centre, 1])
    add(f"{prefix}_gain", gain)
    add(f"{prefix}_width", width)
    add(f"{prefix}_fit_rms", rms)
    for i, v in enumerate(on_grid(t, grid)):
        add(f"{prefix}_tab_{i}", v)
    return gain


def on_grid(sweep, grid):
    """A block's swept transfer at the model's grid points; the sweep must cover the grid."""
    u, v = sweep[:, 0], sweep[:, 1]
    if u[0] > grid[0] + 1e-9 or u[-1] < grid[-1] - 1e-9 or np.any(np.diff(u) <= 0):
        raise MeasureError(f"the sweep {u[0]:.4g}..{u[-1]:.4g} V does not cover {grid[0]}..{grid[-1]} V")
    return np.interp(grid, u, v)


def tanh_fit(u, v):
    """(gain, width) of v = gain width tanh(u / width), least squares over the width."""
    best = None
    for width in np.geomspace(0.005, 2.0, 4001):
        t = width * np.tanh(u / width)
        gain = float(t @ v / (t @ t))
        err = float(np.sum((v - gain * t) ** 2))
        if best is None or err < best[0]:
            best = (err, gain, width)
    err, gain, width = best
    if not (0 < gain and 0.00501 < width < 1.999):
        raise MeasureError(f"tanh fit at the edge of its range: gain {gain}, width {width}")
    return gain, width, math.sqrt(err / len(u))


def pole_and_delay(f, mag, phase):
    """(-3 dB frequency, group delay at the lowest frequency) of one response."""
    lim = mag[0] / math.sqrt(2)
    below = np.flatnonzero(mag < lim)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no -3 dB point in the sweep")
    j = below[0]
    u = (mag[j - 1] - lim) / (mag[j - 1] - mag[j])
    f3 = math.exp(math.log(f[j - 1]) + u * (math.log(f[j]) - math.log(f[j - 1])))
    return f3, group_delay(f, phase)


def group_delay(f, phase):
    """-d phase / d omega between the two lowest frequencies."""
    ph = np.unwrap(phase)
    return -(ph[1] - ph[0]) / (2 * math.pi * (f[1] - f[0]))


def fit(d, netlist, static=False, sizes=None):
    """The parameters, in order, as (name, value) pairs. static: from blocks.sp alone, with
    the poles, delays, noise and comparator terms written as 0 (the model refuses to run its
    time domain on them). sizes: the netlist whose device sizes give the mismatch sigmas, if
    not NETLIST."""
    sizes = sizes or netlist
    log = echoed(os.path.join(d, "blocks.log"))
    where = os.path.join(d, "blocks.log")
    out = []
    add = lambda k, v: out.append((k, float(v)))

    def echo(*keys):
        """Figures that blocks.sp echoed, under the same names."""
        for k in keys:
            add(k, need(log, k, where))

    # ladder and references
    echo("vrt_pin", "vrb_pin", *[f"tap{t}" for t in range(1, 20)])

    # preamp: its transfer on the model's grid, and the gain and width of a tanh fitted within
    # +-0.2 V, which the mismatch terms and the noise estimate use
    a = block_transfer(os.path.join(d, "blocks_preamp.txt"), PRE_GRID, "pre", add)
    echo("pre_rout", "pre_ldrop", "pre_stail")
    add("pre_idgm", quad_idgm(need(log, "pre_isup", where), need(log, "pre_rout", where), a))

    # string: taps m = 0..18 against preamps p = 0..11
    for m in range(19):
        for p in range(12):
            add(f"ws_{m}_{p}", need(log, f"ws {m} {p}", where))

    # folder pair, the same way
    block_transfer(os.path.join(d, "blocks_folder.txt"), FOLD_GRID, "fold", add)
    echo("fold_rout", "fold_vcm")
    add("fold_isrc", need(log, "fold_isup", where))
    echo("fold_vdeg", "fold_stail", "fold_ssrc")

    # ring: fine signals s = 0..15 against folders j = 0..3
    for s in range(16):
        for j in range(4):
            add(f"wr_{s}_{j}", need(log, f"wr {s} {j}", where))

    # poles and delays from the pins
    if static:
        for k in ["tau_in", "tau_pre", "tau_fold"] + [f"delay_{s}" for s in range(16)] + \
                 ["delay_coarse"] + [f"ripple_kappa_{q}" for q in range(10)] + ["noise_in"]:
            add(k, 0.0)
    else:
        dynamics(d, add, a)
    sigmas(sizes, add)
    if static:
        add("comp_offset", 0.0)
        for k in comparator.DEVICES:
            add(f"comp_sigma_{k}", 0.0)
        add("coarse_vt", 0.0)
    else:
        comparator_terms(d, sizes, add)
    return out


def quad_idgm(isup, rout, gain):
    """Id/gm of one input device of a quad at balance, which refers its current-factor
    mismatch to the input. Each of the four devices carries a quarter of the supply current,
    and each pair sees half the input, so an output leg moves by gm u / 2 through half the
    differential output resistance: gain = gm rout / 2."""
    if not (isup > 0 and rout > 0 and gain > 0):
        raise MeasureError(f"preamp: no Id/gm from supply {isup}, rout {rout}, gain {gain}")
    return (isup / 4) / (2 * gain / rout)


def dynamics(d, add, pre_gain):
    """Poles, delays and ripple (model/ac.sp, model/ripple.sp) and the noise estimate
    (model/blocks.sp), the folder pair's noise referred to the input by the preamp's gain."""
    f3 = np.zeros(16)
    tg = np.zeros(16)
    tin = []
    for s in range(16):
        t = read_table(os.path.join(d, f"ac_{s}.txt"), 5, 20)
        f = t[:, 0]
        # pins against the source: 1 / (1 + j w tau_in), from the phase at the lowest frequency
        tin.append(math.tan(-t[0, 2]) / (2 * math.pi * f[0]))
        f3[s], tg[s] = pole_and_delay(f, t[:, 3], t[:, 4])
    tc = read_table(os.path.join(d, "ac_coarse.txt"), 5, 20)
    f_pre, _ = pole_and_delay(tc[:, 0], tc[:, 3], tc[:, 4])
    if f_pre <= f3.mean():
        raise MeasureError(f"the string tap's pole ({f_pre:.4g} Hz) is below the fine signals' ({f3.mean():.4g} Hz)")
    tau_pre = 1 / (2 * math.pi * f_pre)
    tau_f = 1 / (2 * math.pi) * math.sqrt(1 / f3.mean() ** 2 - 1 / f_pre ** 2)
    add("tau_in", float(np.mean(tin)))
    add("tau_pre", tau_pre)
    add("tau_fold", tau_f)
    for s in range(16):
        add(f"delay_{s}", tg[s] - tau_pre - tau_f)
    add("delay_coarse", group_delay(tc[:, 0], tc[:, 2]) - tau_pre)

    # ladder ripple: quad q's reference REFP - REFN = T(1+2q) - T(19-2q) against vd at the pins,
    # at 25 MHz at its threshold; its quadrature part over omega moves the reference by
    # kappa_q dvd/dt
    for q in range(10):
        t = read_table(os.path.join(d, f"ripple_{q}.txt"), 39, 3)
        f, row = t[1, 0], t[1]
        h = lambda tap: complex(row[2 * tap - 1], row[2 * tap])
        add(f"ripple_kappa_{q}", (h(1 + 2 * q) - h(19 - 2 * q)).imag / (2 * math.pi * f))

    # noise: a .noise estimate, input-referred at the pins
    npre = read_table(os.path.join(d, "blocks_noise_pre.txt"), 2, 5)
    nfold = read_table(os.path.join(d, "blocks_noise_fold.txt"), 2, 5)
    dens = lambda t: float(np.interp(8.0, np.log10(t[:, 0]), t[:, 1]))
    s_in = dens(npre) ** 2 + (dens(nfold) / pre_gain) ** 2
    add("noise_in", math.sqrt(s_in * math.pi / 2 * f3.mean()))


def alike(devs, names):
    """The sizes that NAMES share; the model draws them all from one size, so they must agree."""
    sizes = {n: tuple(sorted((k, v) for k, v in devs[n][2].items())) for n in names}
    if len(set(sizes.values())) != 1:
        raise MeasureError(f"devices drawn alike differ in size: {sizes}")
    return devs[names[0]][0], devs[names[0]][2]


def sigmas(netlist, add):
    """Mismatch sigmas from the netlist's sizes and the kit's coefficients."""
    pg = Pelgrom()
    lad = devices(netlist, "ladder")
    chain = ["VRB"] + [f"T{i}" for i in range(1, 20)] + ["VRT"]
    for i in range(20):
        ends = {chain[i].lower(), chain[i + 1].lower()}
        seg = [p for mdl, nodes, p in lad.values() if mdl == "rppd" and {n.lower() for n in nodes[:2]} == ends]
        if len(seg) != 1:
            raise MeasureError(f"ladder: {len(seg)} resistors between {chain[i]} and {chain[i + 1]}")
        add(f"lad_eps_{i}", pg.rppd_sigma(seg[0]))

    pa = devices(netlist, "preamp")
    vt, beta = pg.mos_sigmas(*alike(pa, ["xm1", "xm2", "xm3", "xm4"]))
    add("pre_in_vt", vt)
    add("pre_in_beta", beta)
    vt, beta = pg.mos_sigmas(*alike(pa, ["xm5", "xm6"]))
    add("pre_tail_vt", vt)
    add("pre_tail_beta", beta)
    add("pre_load_eps", pg.rppd_sigma(alike(pa, ["xrl1", "xrl2"])[1]))

    fd = devices(netlist, "folder")
    vt, beta = pg.mos_sigmas(*alike(fd, [f"xm{n}{x}" for n in range(5) for x in "ab"]))
    add("fold_pair_vt", vt)
    add("fold_pair_beta", beta)
    vt, beta = pg.mos_sigmas(*alike(fd, [f"xt{n}" for n in range(5)]))
    add("fold_tail_vt", vt)
    add("fold_tail_beta", beta)
    add("fold_deg_eps", pg.rppd_sigma(alike(fd, [f"xr{n}" for n in range(5)])[1]))
    vt, beta = pg.mos_sigmas(*alike(fd, ["xsp1", "xsp2", "xsn1", "xsn2"]))
    add("fold_src_vt", vt)
    add("fold_src_beta", beta)
    add("fold_load_eps", pg.rppd_sigma(alike(fd, ["xrp", "xrn"])[1]))


def comparator_terms(d, netlist, add):
    """Fine comparator: systematic offset, and each device's Vth sigma times its sensitivity."""
    pg = Pelgrom()
    nominal, rho = comparator.sensitivities(comparator.read(os.path.join(d, "comp.log")))
    cf = devices(netlist, "comparator_fine")
    add("comp_offset", nominal)
    for k in comparator.DEVICES:
        add(f"comp_sigma_{k}", abs(rho[k]) * pg.mos_sigmas(cf[k][0], cf[k][2])[0])
    cc = devices(netlist, "comparator_coarse")
    add("coarse_vt", pg.mos_sigmas(*alike(cc, ["xm1", "xm2"]))[0])


def main():
    args = sys.argv[1:]
    static = "--static" in args
    args = [a for a in args if a != "--static"]
    sizes = None
    if "--sizes" in args:
        i = args.index("--sizes")
        if i + 1 >= len(args):
            raise MeasureError("--sizes needs a netlist")
        sizes = args.pop(i + 1)
        args.pop(i)
        if not os.path.isfile(sizes):
            raise MeasureError(f"{sizes}: no such netlist")
    if len(args) != 2:
        raise MeasureError("usage: python3 -m model.fit DIR NETLIST [--static] [--sizes SCHEMATIC]")
    for name, value in fit(args[0], args[1], static=static, sizes=sizes):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} {value:.9g}")


if __name__ == "__main__":
    run_cli(main)
