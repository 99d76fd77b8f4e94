distamp power-down raised inside the vcas precharge

.include ip/distamp.spice
.include benches/bench_ports.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* clock, 100 MHz, falling edges at 5 ns + k 10 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* released at the wake deck's phase, so the precharge runs from the edge at 60 ns to the one at 80 ns,
* and raised again 5.2 ns into it
vpd pd_source 0 pwl(0 {vdd} 14.85n {vdd} 14.95n 0 65.2n 0 65.3n {vdd})
rpd pd_source pd 50

rsource source 0 50
xinput source in input_network
xdut in out clk pd ready trim0 trim1 trim2 iref vdd 0 distamp
xoutput out load vdd output_network
rload load 0 50

.control
save v(pd) v(vdd) v(xdut.cas_pre) v(xdut.cas_en) v(xdut.xanalog.xcasbias.en_off) @m.xdut.xanalog.xcasbias.xboost.msky130_fd_pr__pfet_01v8[id]
tran 10p 70n 0 50p

let half = v(vdd)[0] / 2
let stop = time[length(time) - 1]
meas tran pd_rise when v(pd)=$&half rise=1

* sequencer outputs at their midpoints
meas tran en_fall when v(xdut.cas_en)=$&half fall=1 from=$&pd_rise to=$&stop
meas tran pre_fall when v(xdut.cas_pre)=$&half fall=1 from=$&pd_rise to=$&stop
let overlap_ps = (pre_fall - en_fall) * 1e12
if overlap_ps < 0
  let overlap_ps = 0
end

* boost current from the pull-down switch's gate passing half the supply to the end of the run,
* over which that gate stays high
meas tran pulldown_on when v(xdut.xanalog.xcasbias.en_off)=$&half rise=1 from=$&pd_rise to=$&stop
let boost_current = abs(@m.xdut.xanalog.xcasbias.xboost.msky130_fd_pr__pfet_01v8[id])
meas tran boost_charge integ boost_current from=$&pulldown_on to=$&stop
let boost_charge_fc = boost_charge * 1e15
print overlap_ps boost_charge_fc
.endc

.end
