distamp phase-linearised lines against a lumped ladder of the same cutoff

.include ip/distamp_lumped.spice
.include benches/bench_ports.spice
.include benches/trim.spice

vsupply vdd 0 {vdd}

* sequencer outputs held awake, and asleep for the trim readings
vbias_en bias_en 0 {vdd * (1 - trim_reading)}
vcas_en cas_en 0 {vdd * (1 - trim_reading)}
vcas_pre cas_pre 0 0

* modes, cleared with the enables for the trim readings as the sequencer clears them in power-down
vsteer_en steer_en 0 {vdd * gain_lo * (1 - trim_reading)}
vlp_en lp_en 0 {vdd * lp * (1 - trim_reading)}
vlp lp 0 {vdd * lp}

* line amplifier, ports 1 and 2, read by the trim search at out
iiref_line 0 iref_line 100u
vport1 line_source 0 dc 0 ac 1 portnum 1 z0 50
xinput_line line_source line_in input_network
xline line_in out bias_en cas_pre cas_en steer_en lp_en lp trim0 trim1 trim2 trim3 iref_line vdd 0 distamp_analog
xoutput_line out line_load vdd output_network
vport2 line_load 0 dc 0 ac 1 portnum 2 z0 50

* lumped amplifier, ports 3 and 4
iiref_lumped 0 iref_lumped 100u
vport3 lumped_source 0 dc 0 ac 1 portnum 3 z0 50
xinput_lumped lumped_source lumped_in input_network
xlumped lumped_in lumped_out bias_en cas_pre cas_en steer_en lp_en lp trim0 trim1 trim2 trim3 iref_lumped vdd 0 distamp_lumped
xoutput_lumped lumped_out lumped_load vdd output_network
vport4 lumped_load 0 dc 0 ac 1 portnum 4 z0 50

.csparam Rbase=50

.control
op
let icells = @r.xline.xnetwork.xdrain0.r1[i] - @r.xline.xnetwork.xdrain4.r8[i]
let icells_lumped = @r.xlumped.rdrain0[i] - @r.xlumped.rdrain4[i]
let vcas = v(xline.vcas)
let vcas_lumped = v(xlumped.vcas)
print icells icells_lumped vcas vcas_lumped
echo "icells $&icells" > op.txt
echo "icells_lumped $&icells_lumped" >> op.txt
echo "vcas $&vcas" >> op.txt
echo "vcas_lumped $&vcas_lumped" >> op.txt

sp dec 200 10meg 10g
set amplifier_plot = $curplot

* the bench networks alone, as a second circuit
* sp time grows about as the factorial of the port count, so eight ports in one circuit take a minute
* where two circuits of four take a second
circbyline bench networks
circbyline .include $ROOT/benches/bench_ports.spice
circbyline .param trim_reading = 0
circbyline vport1 fixture_in_source 0 dc 0 ac 1 portnum 1 z0 50
circbyline xfixture_in fixture_in_source fixture_in_dut input_network
circbyline vport2 fixture_in_dut 0 dc 0 ac 1 portnum 2 z0 50
* the choke returns to ground here, which is equivalent to vdd for ac
circbyline vport3 fixture_out_dut 0 dc 0 ac 1 portnum 3 z0 50
circbyline xfixture_out fixture_out_dut fixture_out_load 0 output_network
circbyline vport4 fixture_out_load 0 dc 0 ac 1 portnum 4 z0 50
circbyline .csparam Rbase=50
circbyline .end
sp dec 200 10meg 10g
set fixture_plot = $curplot

* one two-port file per circuit
setplot new
let frequency = {$amplifier_plot}.frequency
let S_1_1 = {$amplifier_plot}.S_1_1
let S_2_1 = {$amplifier_plot}.S_2_1
let S_1_2 = {$amplifier_plot}.S_1_2
let S_2_2 = {$amplifier_plot}.S_2_2
wrs2p line.s2p

setplot new
let frequency = {$amplifier_plot}.frequency
let S_1_1 = {$amplifier_plot}.S_3_3
let S_2_1 = {$amplifier_plot}.S_4_3
let S_1_2 = {$amplifier_plot}.S_3_4
let S_2_2 = {$amplifier_plot}.S_4_4
wrs2p lumped.s2p

setplot new
let frequency = {$fixture_plot}.frequency
let S_1_1 = {$fixture_plot}.S_1_1
let S_2_1 = {$fixture_plot}.S_2_1
let S_1_2 = {$fixture_plot}.S_1_2
let S_2_2 = {$fixture_plot}.S_2_2
wrs2p fixture_in.s2p

setplot new
let frequency = {$fixture_plot}.frequency
let S_1_1 = {$fixture_plot}.S_3_3
let S_2_1 = {$fixture_plot}.S_4_3
let S_1_2 = {$fixture_plot}.S_3_4
let S_2_2 = {$fixture_plot}.S_4_4
wrs2p fixture_out.s2p
.endc

.end
