distamp power-down entry with the clock running

.include ip/distamp.spice
.include benches/bench_ports.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* clock, 100 MHz, falling edges at 5 ns + k 10 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* awake from 15.25 ns, power-down entered again at 135.25 ns
vpd pd_source 0 pwl(0 {vdd} 15.2n {vdd} 15.3n 0 135.2n 0 135.3n {vdd})
rpd pd_source pd 50

* modes, static pins
vgain_lo gain_lo 0 {vdd * gain_lo}
vlp lp 0 {vdd * lp}


rsource source 0 50
xinput source in input_network
xdut in out clk pd gain_lo lp ready trim0 trim1 trim2 trim3 iref vdd 0 distamp
xoutput out load vdd output_network
rload load 0 50

.control
save v(pd) v(vdd) i(vsupply) v(xdut.xanalog.vcas) v(xdut.xanalog.xnetwork.drain_far) v(xdut.xanalog.d1) v(xdut.xanalog.d2) v(xdut.xanalog.d3) v(xdut.xanalog.d4) v(out)
tran 50p 1080n 0 200p

let half = v(vdd)[0] / 2
meas tran pd_rise when v(pd)=$&half rise=1

* idle current over four clock periods, starting 900 ns after pd rises
* the weak vcas pull-down takes up to 620 ns to turn the cells off, with ff devices and high
* resistors and capacitors at 85 C, and about 550 ns at ss_hot
let idle_start = pd_rise + 900n
let idle_stop = idle_start + 40n
meas tran idle_current avg i(vsupply) from=$&idle_start to=$&idle_stop
let pd_current_ua = -idle_current * 1e6

* turn-off, from pd's rise until vcas is below 0.2 V, where the cells carry about 1 uA
meas tran off_time when v(xdut.xanalog.vcas)=0.2 fall=1
let turn_off_ns = (off_time - pd_rise) * 1e9

* highest drain-line voltage once pd has risen
meas tran peak_far max v(xdut.xanalog.xnetwork.drain_far) from=$&pd_rise to=1080n
meas tran peak_d1 max v(xdut.xanalog.d1) from=$&pd_rise to=1080n
meas tran peak_d2 max v(xdut.xanalog.d2) from=$&pd_rise to=1080n
meas tran peak_d3 max v(xdut.xanalog.d3) from=$&pd_rise to=1080n
meas tran peak_d4 max v(xdut.xanalog.d4) from=$&pd_rise to=1080n
meas tran peak_out max v(out) from=$&pd_rise to=1080n
let drain_peak_v = vecmax(peak_far)
foreach probe peak_d1 peak_d2 peak_d3 peak_d4 peak_out
  if $probe > drain_peak_v
    let drain_peak_v = $probe
  end
end
print pd_current_ua turn_off_ns drain_peak_v
.endc

.end
