bias_dac code sweep

* SUPPLIES
vvdd vdd 0 {vdd}
vvcc vccdac 0 {vcc}

* CODE INPUTS
* Each bit is driven through 1 kohm, as from a logic output.
vcode0 drive0 0 0
rcode0 drive0 d0 1k
vcode1 drive1 0 0
rcode1 drive1 d1 1k
vcode2 drive2 0 0
rcode2 drive2 d2 1k
vcode3 drive3 0 0
rcode3 drive3 d3 1k
vcode4 drive4 0 0
rcode4 drive4 d4 1k

xdac vdd vccdac 0 d0 d1 d2 d3 d4 vbce bias_dac

.include benches/vbce_load.inc

.option method=gear reltol=1e-4

.control
op
let level = v(vdd)
set highlevel = "$&level"
setplot const
let high = $highlevel
let pvdd = 0
let pvcc = 0
let idac = vector(32)
let istage = vector(32)
let vbias = vector(32)
let margin = 1
let foldmargin = 1

* CODE SWEEP
* The code sources are altered in place, with no reset between points.
let code = 0
while code < 32
  let bit = 0
  while bit < 5
    let level = (floor(code/2^bit) - 2*floor(code/2^(bit+1)))*high
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let idac[code] = @n.xdac.xmfolddiode.nsg13_hv_pmos[ids]*1e6
  let istage[code] = -i(vstage)*1e3
  let vbias[code] = v(vbce)

  * saturation of every conducting source
  let here = @n.xdac.xmfixed.nsg13_lv_nmos[vds] - @n.xdac.xmfixed.nsg13_lv_nmos[vdss]
  if here < margin
    let margin = here
  end
  if floor(code/1) - 2*floor(code/2) > 0.5
    let here = @n.xdac.xmbit0.nsg13_lv_nmos[vds] - @n.xdac.xmbit0.nsg13_lv_nmos[vdss]
    if here < margin
      let margin = here
    end
  end
  if floor(code/2) - 2*floor(code/4) > 0.5
    let here = @n.xdac.xmbit1.nsg13_lv_nmos[vds] - @n.xdac.xmbit1.nsg13_lv_nmos[vdss]
    if here < margin
      let margin = here
    end
  end
  if floor(code/4) - 2*floor(code/8) > 0.5
    let here = @n.xdac.xmbit2.nsg13_lv_nmos[vds] - @n.xdac.xmbit2.nsg13_lv_nmos[vdss]
    if here < margin
      let margin = here
    end
  end
  if floor(code/8) - 2*floor(code/16) > 0.5
    let here = @n.xdac.xmbit3.nsg13_lv_nmos[vds] - @n.xdac.xmbit3.nsg13_lv_nmos[vdss]
    if here < margin
      let margin = here
    end
  end
  if floor(code/16) - 2*floor(code/32) > 0.5
    let here = @n.xdac.xmbit4.nsg13_lv_nmos[vds] - @n.xdac.xmbit4.nsg13_lv_nmos[vdss]
    if here < margin
      let margin = here
    end
  end
  let here = @n.xdac.xmcascode.nsg13_lv_nmos[vds] - @n.xdac.xmcascode.nsg13_lv_nmos[vdss]
  if here < foldmargin
    let foldmargin = here
  end
  let here = abs(@n.xdac.xmfoldout.nsg13_hv_pmos[vds]) - abs(@n.xdac.xmfoldout.nsg13_hv_pmos[vdss])
  if here < foldmargin
    let foldmargin = here
  end

  * supply power at mid code
  if code = 16
    let pvdd = -i(vvdd)*v(vdd)*1e3
    let pvcc = -i(vvcc)*v(vccdac)*1e3
  end
  let code = code + 1
end

* FIGURES
setplot const
let code = 0
while code < 32
  let value = idac[code]
  if code < 10
    echo "idac_c0$&code = $&value"
  else
    echo "idac_c$&code = $&value"
  end
  let code = code + 1
end
let lsb = (idac[31] - idac[0])/31
let worst = 0
let step = 100
let code = 1
while code < 32
  let delta = (idac[code] - idac[code-1])/lsb
  if delta < step
    let step = delta
  end
  let error = abs(delta - 1)
  if error > worst
    let worst = error
  end
  let code = code + 1
end
let monotonic = 0
if step > 0
  let monotonic = 1
end
let relative = idac[16]/lsb
let stage00 = istage[0]
let stage16 = istage[16]
let stage31 = istage[31]
let vbce00 = vbias[0]
let vbce16 = vbias[16]
let vbce31 = vbias[31]
echo "dnl_max_lsb = $&worst"
echo "step_min_lsb = $&step"
echo "monotonic = $&monotonic"
echo "idac16_in_lsb = $&relative"
echo "sat_margin_min = $&margin"
echo "fold_sat_margin_min = $&foldmargin"
echo "istage_c00_ma = $&stage00"
echo "istage_c16_ma = $&stage16"
echo "istage_c31_ma = $&stage31"
echo "vbce_c00 = $&vbce00"
echo "vbce_c16 = $&vbce16"
echo "vbce_c31 = $&vbce31"
echo "pvdd_c16_mw = $&pvdd"
echo "pvcc_c16_mw = $&pvcc"
.endc
.end
