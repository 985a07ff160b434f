* umafold headroom bench (R8): VDS - VDSAT of every MOS device of the folding preprocessor
* Operating points at vd = -320, -288, 0, +288, +320 mV (vd = -288 and +288 mV put the end preamps,
* k = -4 and 68, on their thresholds; +-320 mV is the sweep's end, every preamp driven hard).
* Source network as in the static bench: each leg through 1 kOhm with 200 fF at the pin, VRT and VRB
* through 50 Ohm. Every one of the 191 MOS devices (12 preamps x 10, 4 folders x 17, bias 3) is
* listed by name in the loops below; the margin is vds - vdss of the kit's inner PSP device in mV
* (PSP reports a PMOS's vds and vdss with the signs of an NMOS, so abs() is taken for the PMOS).
* Printed: headroom_min_mv over all devices and all five points, and the smallest per device kind;
* the worst device of each point and kind is echoed by name.
* An operating point that fails leaves the previous plot in place: each point is checked against
* the vd it was set to (at the pins) and the bias current; a failed check prints -1000 mV.
.include ../cells/preproc.spice
vsup vdd 0 {vdd}
vrt vrt_s 0 0.96125
rrt vrt_s vrt 50
vrb vrb_s 0 0.63875
rrb vrb_s vrb 50
vd vd 0 0
bp inp_s 0 v = 0.8 + v(vd)/2
bn inn_s 0 v = 0.8 - v(vd)/2
rsp inp_s vinp 1k
rsn inn_s vinn 1k
csp vinp 0 200f
csn vinn 0 200f
xdut vinp vinn vrt vrb
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ c16p c16n c32p c32n c48p c48n vdd 0 preproc
* the 16 fine comparators' inputs (gates: no DC load; here for the record, about 15 fF each)
xl0p s0p 0 cparasitic c=15f
xl0n s0n 0 cparasitic c=15f
xl1p s1p 0 cparasitic c=15f
xl1n s1n 0 cparasitic c=15f
xl2p s2p 0 cparasitic c=15f
xl2n s2n 0 cparasitic c=15f
xl3p s3p 0 cparasitic c=15f
xl3n s3n 0 cparasitic c=15f
xl4p s4p 0 cparasitic c=15f
xl4n s4n 0 cparasitic c=15f
xl5p s5p 0 cparasitic c=15f
xl5n s5n 0 cparasitic c=15f
xl6p s6p 0 cparasitic c=15f
xl6n s6n 0 cparasitic c=15f
xl7p s7p 0 cparasitic c=15f
xl7n s7n 0 cparasitic c=15f
xl8p s8p 0 cparasitic c=15f
xl8n s8n 0 cparasitic c=15f
xl9p s9p 0 cparasitic c=15f
xl9n s9n 0 cparasitic c=15f
xl10p s10p 0 cparasitic c=15f
xl10n s10n 0 cparasitic c=15f
xl11p s11p 0 cparasitic c=15f
xl11n s11n 0 cparasitic c=15f
xl12p s12p 0 cparasitic c=15f
xl12n s12n 0 cparasitic c=15f
xl13p s13p 0 cparasitic c=15f
xl13n s13n 0 cparasitic c=15f
xl14p s14p 0 cparasitic c=15f
xl14n s14n 0 cparasitic c=15f
xl15p s15p 0 cparasitic c=15f
xl15n s15n 0 cparasitic c=15f
.control
* per kind: smallest margin (mV); ok stays 1 while every operating point checks out
let headroom_preamp_in_mv = 1e4
let headroom_preamp_tail_mv = 1e4
let headroom_preamp_psrc_mv = 1e4
let headroom_folder_pair_mv = 1e4
let headroom_folder_tail_mv = 1e4
let headroom_folder_psrc_mv = 1e4
let headroom_bias_mv = 1e4
let ok = 1
let npoints = 0
set w_pin = none
set w_ptl = none
set w_pps = none
set w_fpr = none
set w_ftl = none
set w_fps = none
set w_bia = none
foreach vdx -0.32 -0.288 0 0.288 0.32
  alter vd dc = $vdx
  op
  * the check: this plot's pins must read the vd just set, and the bias carry a sane current
  let vdpin = v(vinp) - v(vinn)
  let ibias = @n.xdut.xbias.xmd.nsg13_lv_nmos[ids]
  if abs(vdpin - $vdx) > 1e-4 or ibias < 2e-6 or ibias > 40e-6
    echo headroom ERROR: operating point at vd $vdx V not found (pins read $&vdpin V, bias $&ibias A)
    let ok = 0
  end
  let npoints = npoints + 1
  let pmin = 1e4
  set w_pt = none
  * preamps: inputs xm1-xm4, split tails xm5-xm8, PMOS sources xm9 xm10
  foreach q xp0 xp1 xp2 xp3 xp4 xp5 xp6 xp7 xp8 xp9 xpe0 xpe1
    foreach m xm1 xm2 xm3 xm4
      let mg = 1000 * (@n.xdut.xpa.{$q}.{$m}.nsg13_lv_nmos[vds] - @n.xdut.xpa.{$q}.{$m}.nsg13_lv_nmos[vdss])
      if mg < headroom_preamp_in_mv
        let headroom_preamp_in_mv = mg
        set w_pin = "xdut.xpa.{$q}.{$m} at vd $vdx"
      end
      if mg < pmin
        let pmin = mg
        set w_pt = "xdut.xpa.{$q}.{$m}"
      end
    end
    foreach m xm5 xm6 xm7 xm8
      let mg = 1000 * (@n.xdut.xpa.{$q}.{$m}.nsg13_lv_nmos[vds] - @n.xdut.xpa.{$q}.{$m}.nsg13_lv_nmos[vdss])
      if mg < headroom_preamp_tail_mv
        let headroom_preamp_tail_mv = mg
        set w_ptl = "xdut.xpa.{$q}.{$m} at vd $vdx"
      end
      if mg < pmin
        let pmin = mg
        set w_pt = "xdut.xpa.{$q}.{$m}"
      end
    end
    foreach m xm9 xm10
      let mg = 1000 * (abs(@n.xdut.xpa.{$q}.{$m}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpa.{$q}.{$m}.nsg13_lv_pmos[vdss]))
      if mg < headroom_preamp_psrc_mv
        let headroom_preamp_psrc_mv = mg
        set w_pps = "xdut.xpa.{$q}.{$m} at vd $vdx"
      end
      if mg < pmin
        let pmin = mg
        set w_pt = "xdut.xpa.{$q}.{$m}"
      end
    end
  end
  * folders: pairs xm0a-xm4b (F2's xm4a/xm4b have fixed gates), tails xt0-xt4, PMOS sources xpp xpn
  foreach q xf0 xf1 xf2 xf3
    foreach m xm0a xm0b xm1a xm1b xm2a xm2b xm3a xm3b xm4a xm4b
      let mg = 1000 * (@n.xdut.{$q}.{$m}.nsg13_lv_nmos[vds] - @n.xdut.{$q}.{$m}.nsg13_lv_nmos[vdss])
      if mg < headroom_folder_pair_mv
        let headroom_folder_pair_mv = mg
        set w_fpr = "xdut.{$q}.{$m} at vd $vdx"
      end
      if mg < pmin
        let pmin = mg
        set w_pt = "xdut.{$q}.{$m}"
      end
    end
    foreach m xt0 xt1 xt2 xt3 xt4
      let mg = 1000 * (@n.xdut.{$q}.{$m}.nsg13_lv_nmos[vds] - @n.xdut.{$q}.{$m}.nsg13_lv_nmos[vdss])
      if mg < headroom_folder_tail_mv
        let headroom_folder_tail_mv = mg
        set w_ftl = "xdut.{$q}.{$m} at vd $vdx"
      end
      if mg < pmin
        let pmin = mg
        set w_pt = "xdut.{$q}.{$m}"
      end
    end
    foreach m xpp xpn
      let mg = 1000 * (abs(@n.xdut.{$q}.{$m}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$q}.{$m}.nsg13_lv_pmos[vdss]))
      if mg < headroom_folder_psrc_mv
        let headroom_folder_psrc_mv = mg
        set w_fps = "xdut.{$q}.{$m} at vd $vdx"
      end
      if mg < pmin
        let pmin = mg
        set w_pt = "xdut.{$q}.{$m}"
      end
    end
  end
  * bias: diode xmd, mirror xmn, PMOS diode xmp
  foreach m xmd xmn
    let mg = 1000 * (@n.xdut.xbias.{$m}.nsg13_lv_nmos[vds] - @n.xdut.xbias.{$m}.nsg13_lv_nmos[vdss])
    if mg < headroom_bias_mv
      let headroom_bias_mv = mg
      set w_bia = "xdut.xbias.{$m} at vd $vdx"
    end
    if mg < pmin
      let pmin = mg
      set w_pt = "xdut.xbias.{$m}"
    end
  end
  let mg = 1000 * (abs(@n.xdut.xbias.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmp.nsg13_lv_pmos[vdss]))
  if mg < headroom_bias_mv
    let headroom_bias_mv = mg
    set w_bia = "xdut.xbias.xmp at vd $vdx"
  end
  if mg < pmin
    let pmin = mg
    set w_pt = "xdut.xbias.xmp"
  end
  echo headroom at vd $vdx V: worst $w_pt, $&pmin mV
end
let headroom_min_mv = headroom_preamp_in_mv
if headroom_preamp_tail_mv < headroom_min_mv
  let headroom_min_mv = headroom_preamp_tail_mv
end
if headroom_preamp_psrc_mv < headroom_min_mv
  let headroom_min_mv = headroom_preamp_psrc_mv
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
if headroom_bias_mv < headroom_min_mv
  let headroom_min_mv = headroom_bias_mv
end
if npoints < 5
  let ok = 0
end
if ok = 0
  echo headroom ERROR: an operating point failed its check; figures voided
  let headroom_min_mv = -1000
  print headroom_min_mv
else
  echo headroom worst preamp input: $w_pin
  echo headroom worst preamp tail: $w_ptl
  echo headroom worst preamp PMOS source: $w_pps
  echo headroom worst folder pair: $w_fpr
  echo headroom worst folder tail: $w_ftl
  echo headroom worst folder PMOS source: $w_fps
  echo headroom worst bias device: $w_bia
  print headroom_min_mv
  print headroom_preamp_in_mv headroom_preamp_tail_mv headroom_preamp_psrc_mv
  print headroom_folder_pair_mv headroom_folder_tail_mv headroom_folder_psrc_mv headroom_bias_mv
end
.endc
.end
