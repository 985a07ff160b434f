* umafold headroom bench
* ------------------------------------------------------------------------------------------
* headroom.sp: saturation margin of every preprocessor device
* ------------------------------------------------------------------------------------------
* The margin of a device is VDS - VDSAT of the kit's inner PSP device, in mV (PSP gives a PMOS its
* values with NMOS signs, so abs() is taken there). Every tail, PMOS source and cascode counts at every
* point. The bias cell is simulated from its extracted layout, whose devices are renamed, so it is
* checked by its output voltages instead. A device of an input pair counts where its pair is active: vd within one
* preamp pitch (64 mV) of the pair's threshold. F2's fifth pair has fixed gates and is never active.
* A point whose pins do not read the vd just set, or whose bias is off, voids the figure (-1000).
.include ../cells/preproc.spice
.include common.sp
.param vdd=1.2

* differential source at a 0.8 V common mode
vd    vd     0      0
bp    inp_s  0      v = 0.8 + v(vd)/2
bn    inn_s  0      v = 0.8 - v(vd)/2

xdut vinp vinn vrt vrb
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c16p c16n c32p c32n c48p c48n vdd 0 preproc

* comparator inputs
* gates only, so no DC effect; here for the record

xl0p   s0p    0  cparasitic  c=18f
xl0n   s0n    0  cparasitic  c=18f
xl1p   s1p    0  cparasitic  c=18f
xl1n   s1n    0  cparasitic  c=18f
xl2p   s2p    0  cparasitic  c=18f
xl2n   s2n    0  cparasitic  c=18f
xl3p   s3p    0  cparasitic  c=18f
xl3n   s3n    0  cparasitic  c=18f
xl4p   s4p    0  cparasitic  c=18f
xl4n   s4n    0  cparasitic  c=18f
xl5p   s5p    0  cparasitic  c=18f
xl5n   s5n    0  cparasitic  c=18f
xl6p   s6p    0  cparasitic  c=18f
xl6n   s6n    0  cparasitic  c=18f
xl7p   s7p    0  cparasitic  c=18f
xl7n   s7n    0  cparasitic  c=18f
xl8p   s8p    0  cparasitic  c=18f
xl8n   s8n    0  cparasitic  c=18f
xl9p   s9p    0  cparasitic  c=18f
xl9n   s9n    0  cparasitic  c=18f
xl10p   s10p    0  cparasitic  c=18f
xl10n   s10n    0  cparasitic  c=18f
xl11p   s11p    0  cparasitic  c=18f
xl11n   s11n    0  cparasitic  c=18f
xl12p   s12p    0  cparasitic  c=18f
xl12n   s12n    0  cparasitic  c=18f
xl13p   s13p    0  cparasitic  c=18f
xl13n   s13n    0  cparasitic  c=18f
xl14p   s14p    0  cparasitic  c=18f
xl14n   s14n    0  cparasitic  c=18f
xl15p   s15p    0  cparasitic  c=18f
xl15n   s15n    0  cparasitic  c=18f

.control
let headroom_preamp_in_mv   = 1e4
let headroom_preamp_tail_mv = 1e4
let headroom_folder_pair_mv = 1e4
let headroom_folder_tail_mv = 1e4
let headroom_folder_psrc_mv = 1e4
let headroom_cascode_mv     = 1e4
let ok = 1
let npoints = 0

foreach vdx -0.32 -0.288 -0.256 0 0.256 0.288 0.32
  alter vd dc = $vdx
  op
  let vdpin = v(vinp) - v(vinn)
  let vbn = v(xdut.vbn)
  if abs(vdpin - $vdx) > 1e-4 or vbn < 0.15 or vbn > 0.6
    echo headroom ERROR: operating point at vd $vdx V not found (pins read $&vdpin V, VBN $&vbn V)
    let ok = 0
  end
  let npoints = npoints + 1
  let pmin = 1e4
  set w_pt = none

  * preamp quads: inputs where active, tails always
  if abs($vdx - (-0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp0.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp0.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp0.xm1"
    end
  end
  if abs($vdx - (-0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp0.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp0.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp0.xm2"
    end
  end
  if abs($vdx - (-0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp0.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp0.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp0.xm3"
    end
  end
  if abs($vdx - (-0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp0.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp0.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp0.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp0.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp0.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp0.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp0.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp0.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp0.xm6"
  end
  if abs($vdx - (-0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp1.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp1.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp1.xm1"
    end
  end
  if abs($vdx - (-0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp1.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp1.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp1.xm2"
    end
  end
  if abs($vdx - (-0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp1.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp1.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp1.xm3"
    end
  end
  if abs($vdx - (-0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp1.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp1.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp1.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp1.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp1.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp1.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp1.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp1.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp1.xm6"
  end
  if abs($vdx - (-0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp2.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp2.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp2.xm1"
    end
  end
  if abs($vdx - (-0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp2.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp2.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp2.xm2"
    end
  end
  if abs($vdx - (-0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp2.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp2.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp2.xm3"
    end
  end
  if abs($vdx - (-0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp2.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp2.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp2.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp2.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp2.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp2.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp2.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp2.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp2.xm6"
  end
  if abs($vdx - (-0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp3.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp3.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp3.xm1"
    end
  end
  if abs($vdx - (-0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp3.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp3.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp3.xm2"
    end
  end
  if abs($vdx - (-0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp3.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp3.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp3.xm3"
    end
  end
  if abs($vdx - (-0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp3.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp3.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp3.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp3.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp3.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp3.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp3.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp3.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp3.xm6"
  end
  if abs($vdx - (-0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp4.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp4.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp4.xm1"
    end
  end
  if abs($vdx - (-0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp4.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp4.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp4.xm2"
    end
  end
  if abs($vdx - (-0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp4.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp4.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp4.xm3"
    end
  end
  if abs($vdx - (-0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp4.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp4.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp4.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp4.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp4.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp4.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp4.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp4.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp4.xm6"
  end
  if abs($vdx - (0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp5.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp5.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp5.xm1"
    end
  end
  if abs($vdx - (0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp5.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp5.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp5.xm2"
    end
  end
  if abs($vdx - (0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp5.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp5.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp5.xm3"
    end
  end
  if abs($vdx - (0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp5.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp5.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp5.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp5.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp5.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp5.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp5.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp5.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp5.xm6"
  end
  if abs($vdx - (0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp6.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp6.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp6.xm1"
    end
  end
  if abs($vdx - (0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp6.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp6.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp6.xm2"
    end
  end
  if abs($vdx - (0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp6.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp6.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp6.xm3"
    end
  end
  if abs($vdx - (0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp6.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp6.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp6.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp6.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp6.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp6.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp6.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp6.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp6.xm6"
  end
  if abs($vdx - (0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp7.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp7.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp7.xm1"
    end
  end
  if abs($vdx - (0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp7.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp7.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp7.xm2"
    end
  end
  if abs($vdx - (0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp7.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp7.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp7.xm3"
    end
  end
  if abs($vdx - (0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp7.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp7.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp7.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp7.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp7.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp7.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp7.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp7.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp7.xm6"
  end
  if abs($vdx - (0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp8.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp8.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp8.xm1"
    end
  end
  if abs($vdx - (0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp8.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp8.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp8.xm2"
    end
  end
  if abs($vdx - (0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp8.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp8.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp8.xm3"
    end
  end
  if abs($vdx - (0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp8.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp8.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp8.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp8.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp8.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp8.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp8.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp8.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp8.xm6"
  end
  if abs($vdx - (0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp9.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp9.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp9.xm1"
    end
  end
  if abs($vdx - (0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp9.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp9.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp9.xm2"
    end
  end
  if abs($vdx - (0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp9.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp9.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp9.xm3"
    end
  end
  if abs($vdx - (0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xp9.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp9.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xp9.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xp9.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp9.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp9.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xp9.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xp9.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xp9.xm6"
  end
  if abs($vdx - (-0.320)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xpe0.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe0.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xpe0.xm1"
    end
  end
  if abs($vdx - (-0.320)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xpe0.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe0.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xpe0.xm2"
    end
  end
  if abs($vdx - (-0.320)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xpe0.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe0.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xpe0.xm3"
    end
  end
  if abs($vdx - (-0.320)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xpe0.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe0.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xpe0.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xpe0.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe0.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xpe0.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xpe0.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe0.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xpe0.xm6"
  end
  if abs($vdx - (0.320)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xpe1.xm1.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe1.xm1.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xpe1.xm1"
    end
  end
  if abs($vdx - (0.320)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xpe1.xm2.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe1.xm2.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xpe1.xm2"
    end
  end
  if abs($vdx - (0.320)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xpe1.xm3.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe1.xm3.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xpe1.xm3"
    end
  end
  if abs($vdx - (0.320)) <= 0.064
    let mg = 1000 * (@n.xdut.xpa.xpe1.xm4.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe1.xm4.nsg13_lv_nmos[vdss])
    if mg < headroom_preamp_in_mv
      let headroom_preamp_in_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xpa.xpe1.xm4"
    end
  end
  let mg = 1000 * (@n.xdut.xpa.xpe1.xm5.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe1.xm5.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xpe1.xm5"
  end
  let mg = 1000 * (@n.xdut.xpa.xpe1.xm6.nsg13_lv_nmos[vds] - @n.xdut.xpa.xpe1.xm6.nsg13_lv_nmos[vdss])
  if mg < headroom_preamp_tail_mv
    let headroom_preamp_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xpa.xpe1.xm6"
  end

  * folders: pairs where active; tails, PMOS sources and cascodes always
  if abs($vdx - (-0.256)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm0a.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm0a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm0a"
    end
  end
  if abs($vdx - (-0.256)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm0b.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm0b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm0b"
    end
  end
  if abs($vdx - (-0.128)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm1a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm1a"
    end
  end
  if abs($vdx - (-0.128)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm1b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm1b"
    end
  end
  if abs($vdx - (0.000)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm2a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm2a"
    end
  end
  if abs($vdx - (0.000)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm2b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm2b"
    end
  end
  if abs($vdx - (0.128)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm3a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm3a"
    end
  end
  if abs($vdx - (0.128)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm3b.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm3b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm3b"
    end
  end
  if abs($vdx - (0.256)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm4a.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm4a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm4a"
    end
  end
  if abs($vdx - (0.256)) <= 0.064
    let mg = 1000 * (@n.xdut.xf0.xm4b.nsg13_lv_nmos[vds] - @n.xdut.xf0.xm4b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf0.xm4b"
    end
  end
  let mg = 1000 * (@n.xdut.xf0.xt0.nsg13_lv_nmos[vds] - @n.xdut.xf0.xt0.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xt0"
  end
  let mg = 1000 * (@n.xdut.xf0.xt1.nsg13_lv_nmos[vds] - @n.xdut.xf0.xt1.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xt1"
  end
  let mg = 1000 * (@n.xdut.xf0.xt2.nsg13_lv_nmos[vds] - @n.xdut.xf0.xt2.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xt2"
  end
  let mg = 1000 * (@n.xdut.xf0.xt3.nsg13_lv_nmos[vds] - @n.xdut.xf0.xt3.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xt3"
  end
  let mg = 1000 * (@n.xdut.xf0.xt4.nsg13_lv_nmos[vds] - @n.xdut.xf0.xt4.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xt4"
  end
  let mg = 1000 * (abs(@n.xdut.xf0.xsp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf0.xsp1.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xsp1"
  end
  let mg = 1000 * (abs(@n.xdut.xf0.xsp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf0.xsp2.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xsp2"
  end
  let mg = 1000 * (abs(@n.xdut.xf0.xsn1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf0.xsn1.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xsn1"
  end
  let mg = 1000 * (abs(@n.xdut.xf0.xsn2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf0.xsn2.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xsn2"
  end
  let mg = 1000 * (abs(@n.xdut.xf0.xcp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf0.xcp.nsg13_lv_pmos[vdss]))
  if mg < headroom_cascode_mv
    let headroom_cascode_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xcp"
  end
  let mg = 1000 * (abs(@n.xdut.xf0.xcn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf0.xcn.nsg13_lv_pmos[vdss]))
  if mg < headroom_cascode_mv
    let headroom_cascode_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf0.xcn"
  end
  if abs($vdx - (-0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm0a.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm0a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm0a"
    end
  end
  if abs($vdx - (-0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm0b.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm0b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm0b"
    end
  end
  if abs($vdx - (-0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm1a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm1a"
    end
  end
  if abs($vdx - (-0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm1b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm1b"
    end
  end
  if abs($vdx - (0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm2a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm2a"
    end
  end
  if abs($vdx - (0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm2b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm2b"
    end
  end
  if abs($vdx - (0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm3a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm3a"
    end
  end
  if abs($vdx - (0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm3b.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm3b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm3b"
    end
  end
  if abs($vdx - (0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm4a.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm4a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm4a"
    end
  end
  if abs($vdx - (0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xf1.xm4b.nsg13_lv_nmos[vds] - @n.xdut.xf1.xm4b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf1.xm4b"
    end
  end
  let mg = 1000 * (@n.xdut.xf1.xt0.nsg13_lv_nmos[vds] - @n.xdut.xf1.xt0.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xt0"
  end
  let mg = 1000 * (@n.xdut.xf1.xt1.nsg13_lv_nmos[vds] - @n.xdut.xf1.xt1.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xt1"
  end
  let mg = 1000 * (@n.xdut.xf1.xt2.nsg13_lv_nmos[vds] - @n.xdut.xf1.xt2.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xt2"
  end
  let mg = 1000 * (@n.xdut.xf1.xt3.nsg13_lv_nmos[vds] - @n.xdut.xf1.xt3.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xt3"
  end
  let mg = 1000 * (@n.xdut.xf1.xt4.nsg13_lv_nmos[vds] - @n.xdut.xf1.xt4.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xt4"
  end
  let mg = 1000 * (abs(@n.xdut.xf1.xsp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf1.xsp1.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xsp1"
  end
  let mg = 1000 * (abs(@n.xdut.xf1.xsp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf1.xsp2.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xsp2"
  end
  let mg = 1000 * (abs(@n.xdut.xf1.xsn1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf1.xsn1.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xsn1"
  end
  let mg = 1000 * (abs(@n.xdut.xf1.xsn2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf1.xsn2.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xsn2"
  end
  let mg = 1000 * (abs(@n.xdut.xf1.xcp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf1.xcp.nsg13_lv_pmos[vdss]))
  if mg < headroom_cascode_mv
    let headroom_cascode_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xcp"
  end
  let mg = 1000 * (abs(@n.xdut.xf1.xcn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf1.xcn.nsg13_lv_pmos[vdss]))
  if mg < headroom_cascode_mv
    let headroom_cascode_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf1.xcn"
  end
  if abs($vdx - (-0.192)) <= 0.064
    let mg = 1000 * (@n.xdut.xf2.xm0a.nsg13_lv_nmos[vds] - @n.xdut.xf2.xm0a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf2.xm0a"
    end
  end
  if abs($vdx - (-0.192)) <= 0.064
    let mg = 1000 * (@n.xdut.xf2.xm0b.nsg13_lv_nmos[vds] - @n.xdut.xf2.xm0b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf2.xm0b"
    end
  end
  if abs($vdx - (-0.064)) <= 0.064
    let mg = 1000 * (@n.xdut.xf2.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xf2.xm1a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf2.xm1a"
    end
  end
  if abs($vdx - (-0.064)) <= 0.064
    let mg = 1000 * (@n.xdut.xf2.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xf2.xm1b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf2.xm1b"
    end
  end
  if abs($vdx - (0.064)) <= 0.064
    let mg = 1000 * (@n.xdut.xf2.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xf2.xm2a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf2.xm2a"
    end
  end
  if abs($vdx - (0.064)) <= 0.064
    let mg = 1000 * (@n.xdut.xf2.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xf2.xm2b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf2.xm2b"
    end
  end
  if abs($vdx - (0.192)) <= 0.064
    let mg = 1000 * (@n.xdut.xf2.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xf2.xm3a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf2.xm3a"
    end
  end
  if abs($vdx - (0.192)) <= 0.064
    let mg = 1000 * (@n.xdut.xf2.xm3b.nsg13_lv_nmos[vds] - @n.xdut.xf2.xm3b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf2.xm3b"
    end
  end
  let mg = 1000 * (@n.xdut.xf2.xt0.nsg13_lv_nmos[vds] - @n.xdut.xf2.xt0.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xt0"
  end
  let mg = 1000 * (@n.xdut.xf2.xt1.nsg13_lv_nmos[vds] - @n.xdut.xf2.xt1.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xt1"
  end
  let mg = 1000 * (@n.xdut.xf2.xt2.nsg13_lv_nmos[vds] - @n.xdut.xf2.xt2.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xt2"
  end
  let mg = 1000 * (@n.xdut.xf2.xt3.nsg13_lv_nmos[vds] - @n.xdut.xf2.xt3.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xt3"
  end
  let mg = 1000 * (@n.xdut.xf2.xt4.nsg13_lv_nmos[vds] - @n.xdut.xf2.xt4.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xt4"
  end
  let mg = 1000 * (abs(@n.xdut.xf2.xsp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf2.xsp1.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xsp1"
  end
  let mg = 1000 * (abs(@n.xdut.xf2.xsp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf2.xsp2.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xsp2"
  end
  let mg = 1000 * (abs(@n.xdut.xf2.xsn1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf2.xsn1.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xsn1"
  end
  let mg = 1000 * (abs(@n.xdut.xf2.xsn2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf2.xsn2.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xsn2"
  end
  let mg = 1000 * (abs(@n.xdut.xf2.xcp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf2.xcp.nsg13_lv_pmos[vdss]))
  if mg < headroom_cascode_mv
    let headroom_cascode_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xcp"
  end
  let mg = 1000 * (abs(@n.xdut.xf2.xcn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf2.xcn.nsg13_lv_pmos[vdss]))
  if mg < headroom_cascode_mv
    let headroom_cascode_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf2.xcn"
  end
  if abs($vdx - (-0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm0a.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm0a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm0a"
    end
  end
  if abs($vdx - (-0.288)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm0b.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm0b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm0b"
    end
  end
  if abs($vdx - (-0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm1a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm1a"
    end
  end
  if abs($vdx - (-0.160)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm1b.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm1b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm1b"
    end
  end
  if abs($vdx - (-0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm2a.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm2a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm2a"
    end
  end
  if abs($vdx - (-0.032)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm2b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm2b"
    end
  end
  if abs($vdx - (0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm3a.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm3a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm3a"
    end
  end
  if abs($vdx - (0.096)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm3b.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm3b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm3b"
    end
  end
  if abs($vdx - (0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm4a.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm4a.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm4a"
    end
  end
  if abs($vdx - (0.224)) <= 0.064
    let mg = 1000 * (@n.xdut.xf3.xm4b.nsg13_lv_nmos[vds] - @n.xdut.xf3.xm4b.nsg13_lv_nmos[vdss])
    if mg < headroom_folder_pair_mv
      let headroom_folder_pair_mv = mg
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xf3.xm4b"
    end
  end
  let mg = 1000 * (@n.xdut.xf3.xt0.nsg13_lv_nmos[vds] - @n.xdut.xf3.xt0.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xt0"
  end
  let mg = 1000 * (@n.xdut.xf3.xt1.nsg13_lv_nmos[vds] - @n.xdut.xf3.xt1.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xt1"
  end
  let mg = 1000 * (@n.xdut.xf3.xt2.nsg13_lv_nmos[vds] - @n.xdut.xf3.xt2.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xt2"
  end
  let mg = 1000 * (@n.xdut.xf3.xt3.nsg13_lv_nmos[vds] - @n.xdut.xf3.xt3.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xt3"
  end
  let mg = 1000 * (@n.xdut.xf3.xt4.nsg13_lv_nmos[vds] - @n.xdut.xf3.xt4.nsg13_lv_nmos[vdss])
  if mg < headroom_folder_tail_mv
    let headroom_folder_tail_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xt4"
  end
  let mg = 1000 * (abs(@n.xdut.xf3.xsp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf3.xsp1.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xsp1"
  end
  let mg = 1000 * (abs(@n.xdut.xf3.xsp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf3.xsp2.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xsp2"
  end
  let mg = 1000 * (abs(@n.xdut.xf3.xsn1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf3.xsn1.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xsn1"
  end
  let mg = 1000 * (abs(@n.xdut.xf3.xsn2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf3.xsn2.nsg13_lv_pmos[vdss]))
  if mg < headroom_folder_psrc_mv
    let headroom_folder_psrc_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xsn2"
  end
  let mg = 1000 * (abs(@n.xdut.xf3.xcp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf3.xcp.nsg13_lv_pmos[vdss]))
  if mg < headroom_cascode_mv
    let headroom_cascode_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xcp"
  end
  let mg = 1000 * (abs(@n.xdut.xf3.xcn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xf3.xcn.nsg13_lv_pmos[vdss]))
  if mg < headroom_cascode_mv
    let headroom_cascode_mv = mg
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xf3.xcn"
  end

  echo headroom at vd $vdx V: worst $w_pt, $&pmin mV
end

* totals
let headroom_min_mv = headroom_preamp_in_mv
if headroom_preamp_tail_mv < headroom_min_mv
  let headroom_min_mv = headroom_preamp_tail_mv
end
if headroom_folder_pair_mv < headroom_min_mv
  let headroom_min_mv = headroom_folder_pair_mv
end
if headroom_folder_tail_mv < headroom_min_mv
  let headroom_min_mv = headroom_folder_tail_mv
end
if headroom_folder_psrc_mv < headroom_min_mv
  let headroom_min_mv = headroom_folder_psrc_mv
end
if headroom_cascode_mv < headroom_min_mv
  let headroom_min_mv = headroom_cascode_mv
end
if npoints < 7
  let ok = 0
end
if ok = 0
  echo headroom ERROR: an operating point failed its check; figures voided
  let headroom_min_mv = -1000
  print headroom_min_mv
else
  print headroom_min_mv
  print headroom_preamp_in_mv headroom_preamp_tail_mv headroom_folder_pair_mv headroom_folder_tail_mv
  print headroom_folder_psrc_mv headroom_cascode_mv
end
.endc
.end
