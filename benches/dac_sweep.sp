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

* VBCE LOAD
* The stage's 32 and the replica's 24 ballasted emitters, all with collectors at the cascode node
* (0.75 V), as their CB devices hold them.
vstage x2 0 0.75
vreplica xr 0 0.75
xrbs0 bs0 vbce 0 rppd w=0.5u l=50u b=0
xqs0 x2 bs0 0 0 npn13G2 Nx=1
xrbs1 bs1 vbce 0 rppd w=0.5u l=50u b=0
xqs1 x2 bs1 0 0 npn13G2 Nx=1
xrbs2 bs2 vbce 0 rppd w=0.5u l=50u b=0
xqs2 x2 bs2 0 0 npn13G2 Nx=1
xrbs3 bs3 vbce 0 rppd w=0.5u l=50u b=0
xqs3 x2 bs3 0 0 npn13G2 Nx=1
xrbs4 bs4 vbce 0 rppd w=0.5u l=50u b=0
xqs4 x2 bs4 0 0 npn13G2 Nx=1
xrbs5 bs5 vbce 0 rppd w=0.5u l=50u b=0
xqs5 x2 bs5 0 0 npn13G2 Nx=1
xrbs6 bs6 vbce 0 rppd w=0.5u l=50u b=0
xqs6 x2 bs6 0 0 npn13G2 Nx=1
xrbs7 bs7 vbce 0 rppd w=0.5u l=50u b=0
xqs7 x2 bs7 0 0 npn13G2 Nx=1
xrbs8 bs8 vbce 0 rppd w=0.5u l=50u b=0
xqs8 x2 bs8 0 0 npn13G2 Nx=1
xrbs9 bs9 vbce 0 rppd w=0.5u l=50u b=0
xqs9 x2 bs9 0 0 npn13G2 Nx=1
xrbs10 bs10 vbce 0 rppd w=0.5u l=50u b=0
xqs10 x2 bs10 0 0 npn13G2 Nx=1
xrbs11 bs11 vbce 0 rppd w=0.5u l=50u b=0
xqs11 x2 bs11 0 0 npn13G2 Nx=1
xrbs12 bs12 vbce 0 rppd w=0.5u l=50u b=0
xqs12 x2 bs12 0 0 npn13G2 Nx=1
xrbs13 bs13 vbce 0 rppd w=0.5u l=50u b=0
xqs13 x2 bs13 0 0 npn13G2 Nx=1
xrbs14 bs14 vbce 0 rppd w=0.5u l=50u b=0
xqs14 x2 bs14 0 0 npn13G2 Nx=1
xrbs15 bs15 vbce 0 rppd w=0.5u l=50u b=0
xqs15 x2 bs15 0 0 npn13G2 Nx=1
xrbs16 bs16 vbce 0 rppd w=0.5u l=50u b=0
xqs16 x2 bs16 0 0 npn13G2 Nx=1
xrbs17 bs17 vbce 0 rppd w=0.5u l=50u b=0
xqs17 x2 bs17 0 0 npn13G2 Nx=1
xrbs18 bs18 vbce 0 rppd w=0.5u l=50u b=0
xqs18 x2 bs18 0 0 npn13G2 Nx=1
xrbs19 bs19 vbce 0 rppd w=0.5u l=50u b=0
xqs19 x2 bs19 0 0 npn13G2 Nx=1
xrbs20 bs20 vbce 0 rppd w=0.5u l=50u b=0
xqs20 x2 bs20 0 0 npn13G2 Nx=1
xrbs21 bs21 vbce 0 rppd w=0.5u l=50u b=0
xqs21 x2 bs21 0 0 npn13G2 Nx=1
xrbs22 bs22 vbce 0 rppd w=0.5u l=50u b=0
xqs22 x2 bs22 0 0 npn13G2 Nx=1
xrbs23 bs23 vbce 0 rppd w=0.5u l=50u b=0
xqs23 x2 bs23 0 0 npn13G2 Nx=1
xrbs24 bs24 vbce 0 rppd w=0.5u l=50u b=0
xqs24 x2 bs24 0 0 npn13G2 Nx=1
xrbs25 bs25 vbce 0 rppd w=0.5u l=50u b=0
xqs25 x2 bs25 0 0 npn13G2 Nx=1
xrbs26 bs26 vbce 0 rppd w=0.5u l=50u b=0
xqs26 x2 bs26 0 0 npn13G2 Nx=1
xrbs27 bs27 vbce 0 rppd w=0.5u l=50u b=0
xqs27 x2 bs27 0 0 npn13G2 Nx=1
xrbs28 bs28 vbce 0 rppd w=0.5u l=50u b=0
xqs28 x2 bs28 0 0 npn13G2 Nx=1
xrbs29 bs29 vbce 0 rppd w=0.5u l=50u b=0
xqs29 x2 bs29 0 0 npn13G2 Nx=1
xrbs30 bs30 vbce 0 rppd w=0.5u l=50u b=0
xqs30 x2 bs30 0 0 npn13G2 Nx=1
xrbs31 bs31 vbce 0 rppd w=0.5u l=50u b=0
xqs31 x2 bs31 0 0 npn13G2 Nx=1
xrbr0 br0 vbce 0 rppd w=0.5u l=50u b=0
xqr0 xr br0 0 0 npn13G2 Nx=1
xrbr1 br1 vbce 0 rppd w=0.5u l=50u b=0
xqr1 xr br1 0 0 npn13G2 Nx=1
xrbr2 br2 vbce 0 rppd w=0.5u l=50u b=0
xqr2 xr br2 0 0 npn13G2 Nx=1
xrbr3 br3 vbce 0 rppd w=0.5u l=50u b=0
xqr3 xr br3 0 0 npn13G2 Nx=1
xrbr4 br4 vbce 0 rppd w=0.5u l=50u b=0
xqr4 xr br4 0 0 npn13G2 Nx=1
xrbr5 br5 vbce 0 rppd w=0.5u l=50u b=0
xqr5 xr br5 0 0 npn13G2 Nx=1
xrbr6 br6 vbce 0 rppd w=0.5u l=50u b=0
xqr6 xr br6 0 0 npn13G2 Nx=1
xrbr7 br7 vbce 0 rppd w=0.5u l=50u b=0
xqr7 xr br7 0 0 npn13G2 Nx=1
xrbr8 br8 vbce 0 rppd w=0.5u l=50u b=0
xqr8 xr br8 0 0 npn13G2 Nx=1
xrbr9 br9 vbce 0 rppd w=0.5u l=50u b=0
xqr9 xr br9 0 0 npn13G2 Nx=1
xrbr10 br10 vbce 0 rppd w=0.5u l=50u b=0
xqr10 xr br10 0 0 npn13G2 Nx=1
xrbr11 br11 vbce 0 rppd w=0.5u l=50u b=0
xqr11 xr br11 0 0 npn13G2 Nx=1
xrbr12 br12 vbce 0 rppd w=0.5u l=50u b=0
xqr12 xr br12 0 0 npn13G2 Nx=1
xrbr13 br13 vbce 0 rppd w=0.5u l=50u b=0
xqr13 xr br13 0 0 npn13G2 Nx=1
xrbr14 br14 vbce 0 rppd w=0.5u l=50u b=0
xqr14 xr br14 0 0 npn13G2 Nx=1
xrbr15 br15 vbce 0 rppd w=0.5u l=50u b=0
xqr15 xr br15 0 0 npn13G2 Nx=1
xrbr16 br16 vbce 0 rppd w=0.5u l=50u b=0
xqr16 xr br16 0 0 npn13G2 Nx=1
xrbr17 br17 vbce 0 rppd w=0.5u l=50u b=0
xqr17 xr br17 0 0 npn13G2 Nx=1
xrbr18 br18 vbce 0 rppd w=0.5u l=50u b=0
xqr18 xr br18 0 0 npn13G2 Nx=1
xrbr19 br19 vbce 0 rppd w=0.5u l=50u b=0
xqr19 xr br19 0 0 npn13G2 Nx=1
xrbr20 br20 vbce 0 rppd w=0.5u l=50u b=0
xqr20 xr br20 0 0 npn13G2 Nx=1
xrbr21 br21 vbce 0 rppd w=0.5u l=50u b=0
xqr21 xr br21 0 0 npn13G2 Nx=1
xrbr22 br22 vbce 0 rppd w=0.5u l=50u b=0
xqr22 xr br22 0 0 npn13G2 Nx=1
xrbr23 br23 vbce 0 rppd w=0.5u l=50u b=0
xqr23 xr br23 0 0 npn13G2 Nx=1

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
