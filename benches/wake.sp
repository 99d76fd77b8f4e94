distamp wake-up from power-down with a 1 GHz tone

.include ip/distamp.spice
.include benches/bench_ports.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* clock, 100 MHz, falling edges at 5 ns + k 10 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* pd released 0.2 ns after the falling clock edge at 15 ns
vpd pd_source 0 pwl(0 {vdd} 15.2n {vdd} 15.3n 0)
rpd pd_source pd 50

* -20 dBm incident from 50 ohm, 31.62 mV amplitude, so the source emf is twice that
vtone tone_emf 0 sin(0 63.246m 1g)
rtone tone_emf source 50
xinput source in input_network
xdut in out clk pd ready trim0 trim1 trim2 iref vdd 0 distamp
xoutput out load vdd output_network
rload load 0 50

.control
save v(load) v(pd) v(ready) v(vdd) i(vsupply)
tran 25p 200n 0 50p

let half = v(vdd)[0] / 2
meas tran pd_fall when v(pd)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran supply_current avg i(vsupply) from=180n to=200n
let power_mw = -supply_current * v(vdd)[0] * 1e3
set tran_plot = $curplot

* tone amplitude in each 1 ns window
* each window is fitted with a ramp as well, so that the drain-line sag after wake-up is not read as tone
linearize v(load)
let points = 40
let windows = floor(length(time) / points)
let amplitude = vector(windows)
let w = 2 * pi * 1e9
let index = 0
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
let index = floor(pd_fall / 1n)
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
.endc

.end
