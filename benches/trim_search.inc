* Successive-approximation trim of the bias DAC, MSB first, one operating point a bit.
* The bits are moved with alter on their sources only. alterparam would need a reset, and a reset
* may draw the mismatch again, so neither is used here.

* SUPPLY
set trim_plot = "$curplot"
op
strcmp trim_same "$curplot" "$trim_plot"
if $trim_same = 0
  echo "error: the trim search's operating point did not converge"
end
set trim_plot = "$curplot"
let trim_tmp = v(vdd)
set trim_vhi = "$&trim_tmp"
setplot const
let trim_vhi = $trim_vhi
let trim_vhalf = trim_vhi/2
let trim_code = 0
setplot $trim_plot

* PROBE AT MID CODE
alter vd4 dc = $trim_vhi
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
strcmp trim_same "$curplot" "$trim_plot"
if $trim_same = 0
  echo "error: the trim search's operating point did not converge"
end
set trim_plot = "$curplot"
* $& keeps six digits, so the probe is carried over in two parts.
let trim_tmp = floor(1e4*v(xdut.xcore.xsense.sense))
set trim_probe_hi = "$&trim_tmp"
let trim_tmp = 1e5*(1e4*v(xdut.xcore.xsense.sense) - floor(1e4*v(xdut.xcore.xsense.sense)))
set trim_probe_lo = "$&trim_tmp"
let trim_tmp = -1000*vccpa#branch
set trim_iq_mid = "$&trim_tmp"
setplot const
let trim_probe_before = 1e-4*$trim_probe_hi + 1e-9*$trim_probe_lo
setplot $trim_plot

* SEARCH
set trim_weight = 16
foreach trim_source vd4 vd3 vd2 vd1 vd0
  alter $trim_source dc = $trim_vhi
  op
  strcmp trim_same "$curplot" "$trim_plot"
  if $trim_same = 0
    echo "error: the trim search's operating point did not converge"
  end
  set trim_plot = "$curplot"
  let trim_tmp = v(cmp)
  set trim_cmp = "$&trim_tmp"
  setplot const
  if $trim_cmp > trim_vhalf
    let trim_code = trim_code + $trim_weight
  else
    alter $trim_source dc = 0
  end
  if abs($trim_cmp - trim_vhalf) < 0.4*trim_vhi
    echo "note: cmp = $trim_cmp V at the decision of weight $trim_weight"
  end
  setplot $trim_plot
  let trim_tmp = $trim_weight/2
  set trim_weight = "$&trim_tmp"
end

* A search that kept every bit or none never saw cmp change: the part would stay at that rail, so the
* bench goes on and judges the current there.
setplot const
let trim_rail = 0
if trim_code = 0
  let trim_rail = 1
end
if trim_code = 31
  let trim_rail = 1
end
setplot $trim_plot
let trim_tmp = const.trim_code
set trim_found = "$&trim_tmp"
echo "code = $trim_found"
let trim_tmp = const.trim_rail
echo "trim_rail = $&trim_tmp"

* REDRAW CHECK AT MID CODE
alter vd4 dc = $trim_vhi
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
strcmp trim_same "$curplot" "$trim_plot"
if $trim_same = 0
  echo "error: the trim search's operating point did not converge"
end
set trim_plot = "$curplot"
let trim_redraw_uv = 1e6*abs(v(xdut.xcore.xsense.sense) - const.trim_probe_before)
echo "trim_redraw_uv = $&trim_redraw_uv"
if trim_redraw_uv > 1
  echo "error: the trim search redrew the mismatch"
end

* RESTORE THE FOUND CODE
setplot const
let bits_code = trim_code
let bits_high = trim_vhi
setplot $trim_plot
.include benches/code_bits.inc
