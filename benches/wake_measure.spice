.control
* supply and power over the last 20 ns of the run
let supply = v(vdd)[length(v(vdd)) - 1]
let stop = time[length(time) - 1]
let power_start = stop - 20n
let half = supply / 2
meas tran pd_fall when v(pd)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran supply_current avg i(vsupply) from=$&power_start to=$&stop
let power_mw = -supply_current * supply * 1e3

* sequencer outputs after release
meas tran bias_en_rise when v(xdut.bias_en)=$&half rise=1
meas tran cas_en_rise when v(xdut.cas_en)=$&half rise=1
meas tran cas_pre_rise when v(xdut.cas_pre)=$&half rise=1
meas tran cas_pre_fall when v(xdut.cas_pre)=$&half fall=1
let bias_en_ns = 1e9 * (bias_en_rise - pd_fall)
let cas_en_ns = 1e9 * (cas_en_rise - pd_fall)
let cas_pre_rise_ns = 1e9 * (cas_pre_rise - pd_fall)
let cas_pre_fall_ns = 1e9 * (cas_pre_fall - pd_fall)

* vcas within 1% of its final value from the point after the last one outside
meas tran vcas_final avg v(xdut.xanalog.vcas) from=$&power_start to=$&stop
let vcas_outside = abs(v(xdut.xanalog.vcas) - vcas_final) gt (0.01 * vcas_final)
let point_index = vector(length(time))
let vcas_last_outside = vecmax(vcas_outside * point_index)
let vcas_settled_ns = 1e9 * (time[vcas_last_outside + 1] - pd_fall)

* vgb held in power-down, 1 ns before bias_en rises, against its final value
let hold_at = bias_en_rise - 1n
meas tran vgb_hold find v(xdut.xanalog.vgb) at=$&hold_at
meas tran vgb_final avg v(xdut.xanalog.vgb) from=$&power_start to=$&stop
let vgb_error_mv = 1e3 * (vgb_hold - vgb_final)
set tran_plot = $curplot
let release_window = floor(pd_fall / 1n)

* tone amplitude in each 1 ns window from pd's release on
* each window is fitted with a ramp as well, so that the drain-line sag after wake-up is not read as tone
linearize v(load)
let points = 40
let windows = floor(length(time) / points)
let amplitude = vector(windows)
let w = 2 * pi * 1e9
let index = {$tran_plot}.release_window
while index < windows
  let first = index * points
  let last = first + points - 1
  let u = time[first,last] - mean(time[first,last])
  let signal = v(load)[first,last] - mean(v(load)[first,last])
  let s = sin(w * u)
  let c = cos(w * u)
  let suu = mean(u * u)
  let sus = mean(u * s)
  let sss = mean(s * s)
  let quadrature = (suu * mean(s * signal) - sus * mean(u * signal)) / (suu * sss - sus * sus)
  let inphase = mean(c * signal) / mean(c * c)
  let amplitude[index] = sqrt(inphase * inphase + quadrature * quadrature)
  let index = index + 1
end

* final amplitude over the last 20 windows
let final = mean(amplitude[windows - 20, windows - 1])
let incident = 31.623e-3
let tone_gain_db = 20 * log10(final / incident)

* last window after pd falls that lies outside 1 dB of the final amplitude
let pd_fall = {$tran_plot}.pd_fall
let low = final * 0.89125
let high = final * 1.12202
let settled = pd_fall
let index = {$tran_plot}.release_window
while index < windows - 20
  if amplitude[index] < low
    let settled = (index + 1) * 1n
  end
  if amplitude[index] > high
    let settled = (index + 1) * 1n
  end
  let index = index + 1
end

let tone_ns = 1e9 * (settled - pd_fall)
let ready_ns = 1e9 * ({$tran_plot}.ready_rise - pd_fall)
let wake_ns = tone_ns
if ready_ns > tone_ns
  let wake_ns = ready_ns
end
let power_mw = {$tran_plot}.power_mw
print tone_ns ready_ns wake_ns tone_gain_db power_mw
let bias_en_ns = {$tran_plot}.bias_en_ns
let cas_en_ns = {$tran_plot}.cas_en_ns
let cas_pre_rise_ns = {$tran_plot}.cas_pre_rise_ns
let cas_pre_fall_ns = {$tran_plot}.cas_pre_fall_ns
let vcas_settled_ns = {$tran_plot}.vcas_settled_ns
let vgb_error_mv = {$tran_plot}.vgb_error_mv
print bias_en_ns cas_en_ns cas_pre_rise_ns cas_pre_fall_ns vcas_settled_ns vgb_error_mv
.endc

