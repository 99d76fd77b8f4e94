distamp 1 dB compression at 1 GHz

.include ip/distamp_analog.spice
.include benches/bench_ports.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}
iiref 0 iref 100u

* sequencer outputs held awake, and asleep for the trim readings
vbias_en bias_en 0 {vdd * (1 - trim_reading)}
vcas_en cas_en 0 {vdd * (1 - trim_reading)}
vcas_pre cas_pre 0 0

* modes, cleared with the enables for the trim readings as the sequencer clears them in power-down
vsteer_en steer_en 0 {vdd * gain_lo * (1 - trim_reading)}
vlp_en lp_en 0 {vdd * lp * (1 - trim_reading)}
vlp lp 0 {vdd * lp}

* 1 GHz tone from 50 ohm, its emf set for each input power below
vtone tone_emf 0 sin(0 0 1g)
rtone tone_emf source 50
xinput source in input_network
xdut in out bias_en cas_pre cas_en steer_en lp_en lp trim0 trim1 trim2 trim3 iref vdd 0 distamp_analog
xoutput out load vdd output_network
rload load 0 50

.control
op
let icells = @r.xdut.xnetwork.xdrain0.r1[i] - @r.xdut.xnetwork.xdrain4.r8[i]
print icells
if icells < 10m
  echo "Error: the cells are off (icells = $&icells A), so the run is void"
  quit 1
end
set sweep_plot = $curplot

* available input power in dBm, the small-signal reference first
compose input_dbm values (-30) (-20) (-15) (-12) (-10) (-9) (-8) (-7) (-6) (-5) (-4) (-3) (-2) (-1) (0)
let count = length(input_dbm)
let output_dbm = vector(count)
let early_dbm = vector(count)
let drain_high = vector(count)
let drain_low = vector(count)

save v(load) v(out)
let index = 0
while index < count
  let emf = 2 * sqrt(0.1 * 10 ^ (input_dbm[index] / 10))
  alter @vtone[sin] = [ 0 $&emf 1g ]
  tran 10p 40n 0 10p
  linearize v(load) v(out)
  set level_plot = $curplot

  * output tone by its Fourier component over the last ten periods, and over the ten before
  * the bench's dc blocks and choke shift the bias under drive, so the two must agree
  let w = 2 * pi * 1e9
  let u = time[3000,3999]
  let signal = v(load)[3000,3999]
  let inphase = 2 * mean(signal * sin(w * u))
  let quadrature = 2 * mean(signal * cos(w * u))
  let level_dbm = 10 * log10((inphase * inphase + quadrature * quadrature) / 0.1)
  let u = time[2000,2999]
  let signal = v(load)[2000,2999]
  let inphase = 2 * mean(signal * sin(w * u))
  let quadrature = 2 * mean(signal * cos(w * u))
  let early_level_dbm = 10 * log10((inphase * inphase + quadrature * quadrature) / 0.1)
  let high = vecmax(v(out))
  let low = vecmin(v(out))

  setplot $sweep_plot
  let output_dbm[index] = {$level_plot}.level_dbm
  let early_dbm[index] = {$level_plot}.early_level_dbm
  let drain_high[index] = {$level_plot}.high
  let drain_low[index] = {$level_plot}.low
  destroy $level_plot
  let index = index + 1
end
let gain_db = output_dbm - input_dbm
print input_dbm output_dbm gain_db drain_high drain_low
let settle_db = vecmax(abs(output_dbm - early_dbm))
print settle_db
if settle_db > 0.1
  echo "Error: the output tone moved by $&settle_db dB between its last two windows, so the run is void"
  quit 1
end

* points of the curve for the datasheet
echo "input_dbm output_dbm gain_db drain_high_v drain_low_v" > compression.txt
let index = 0
while index < count
  let a = input_dbm[index]
  let b = output_dbm[index]
  let c = gain_db[index]
  let d = drain_high[index]
  let e = drain_low[index]
  echo "$&a $&b $&c $&d $&e" >> compression.txt
  let index = index + 1
end

* first crossing of the small-signal gain less 1 dB, between levels
let gain_small_db = gain_db[0]
let target = gain_small_db - 1
let found = 0
let index = 1
while index < count
  if found < 0.5
    if gain_db[index] <= target
      let fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
      let p1db_in_dbm = input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1])
      let p1db_out_dbm = p1db_in_dbm + target
      let drain_p1db_v = drain_high[index - 1] + fraction * (drain_high[index] - drain_high[index - 1])
      let found = 1
    end
  end
  let index = index + 1
end
if found < 0.5
  echo "Error: the gain did not fall 1 dB below $&gain_small_db dB up to the last level, so the run is void"
  quit 1
end
print gain_small_db p1db_in_dbm p1db_out_dbm drain_p1db_v

* input at which the drain line first passes the 1.95 V where the models end, printed only if it does
let found = 0
if drain_high[0] >= 1.95
  let drain_limit_in_dbm = input_dbm[0]
  let found = 1
end
let index = 1
while index < count
  if found < 0.5
    if drain_high[index] >= 1.95
      let fraction = (1.95 - drain_high[index - 1]) / (drain_high[index] - drain_high[index - 1])
      let drain_limit_in_dbm = input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1])
      let found = 1
    end
  end
  let index = index + 1
end
if found > 0.5
  print drain_limit_in_dbm
end
.endc

.end
