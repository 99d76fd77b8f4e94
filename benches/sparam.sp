distamp s-parameters with the bench bias-tees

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

vport1 source 0 dc 0 ac 1 portnum 1 z0 50
xinput source in input_network
xdut in out bias_en cas_pre cas_en steer_en lp_en lp trim0 trim1 trim2 trim3 iref vdd 0 distamp_analog
xoutput out load vdd output_network
vport2 load 0 dc 0 ac 1 portnum 2 z0 50

.csparam Rbase=50

.control
op

* drain-line current, both ends of the line, and supply current
let idrain = @r.xdut.xnetwork.xdrain0.r1[i] - @r.xdut.xnetwork.xdrain4.r8[i]
let isupply = -i(vsupply)
let vcas = v(xdut.vcas)
set idrain_mode = "$&idrain"
set isupply_mode = "$&isupply"
set vcas_mode = "$&vcas"

sp dec 200 10meg 10g
wrs2p sparam.s2p

* gain step, S21 at 1 GHz of this run's mode against high gain at the same trim code and power.
* the steering gates are released for the second point, and in high gain the step reads 0
sp lin 1 1g 1g
let s21_mode = db(S_2_1)
set s21_mode_db = "$&s21_mode"
alterparam gain_lo = 0
reset
op
let idrain_high = @r.xdut.xnetwork.xdrain0.r1[i] - @r.xdut.xnetwork.xdrain4.r8[i]
let isupply_high = -i(vsupply)
set idrain_high = "$&idrain_high"
set isupply_high = "$&isupply_high"
sp lin 1 1g 1g
let s21_mode_db = $s21_mode_db
let s21_high_db = db(S_2_1)
let gain_step_db = s21_high_db - s21_mode_db
print s21_mode_db s21_high_db gain_step_db

* cell current. in low gain the steering cascodes take part of it from vdd past the drain line, so it is
* the high-gain drain-line current and the supply's change from high gain to this run's mode, which the
* bias blocks do not share
let icells = $idrain_high + $isupply_mode - $isupply_high
let idrain = $idrain_mode
let vcas = $vcas_mode
print icells idrain vcas
echo "icells $&icells" > op.txt
echo "vcas $&vcas" >> op.txt
.endc

.end
