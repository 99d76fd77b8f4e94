distamp noise figure at 1 GHz

.include ip/distamp_analog.spice
.include benches/bench_ports.spice
.include benches/trim.spice

* klu breaks .noise
.options sparse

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
vmode mode 0 {gain_lo}

* the source resistor sits at 290 K at every corner
* the load is noiseless because its noise belongs to the next stage
vsource source_emf 0 dc 0 ac 1
rsource source_emf source 50 temp=16.85
xinput source in input_network
xdut in out bias_en cas_pre cas_en steer_en lp_en lp trim0 trim1 trim2 trim3 iref vdd 0 distamp_analog
xoutput out load vdd output_network
rload load 0 50 noisy=0

.control
op
let icells = @r.xdut.xnetwork.xdrain0.r1[i] - @r.xdut.xnetwork.xdrain4.r8[i]
let vcas = v(xdut.vcas)
print icells vcas

* a noise figure of power-down feedthrough means nothing. in low gain the steering cascodes take half
* of the cell current from vdd past the drain line, so the floor is halved there
let icells_floor = 10m * (1 - 0.5 * v(mode))
if icells < icells_floor
  echo "Error: the cells are off (icells = $&icells A), so the run is void"
  quit 1
end

* the spectrum is the current plot, and its number follows the trim search's plots
noise v(load) vsource lin 1 1g 1g
let nf_1g_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
print nf_1g_db

* the band for the datasheet's plot, after the figure so that its plot numbering is untouched
* a sweep leaves the integrated noise as the current plot, and the spectrum just before it
noise v(load) vsource lin 30 100meg 3g
setplot previous
let nf_band_db = 10 * log10(inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
wrdata noise_band.dat nf_band_db
.endc

.end
