distamp_seq wake-up count from pd's release to ready

.include build/seq/distamp_seq.spice

vsupply vdd 0 {vdd}

* clock, 100 MHz with 100 ps edges from 50 ohm, falling edges at 5 ns + k 10 ns
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* pd's 100 ps fall starts 0.2 ns after the falling clock edge at 15 ns, so the first counted edge
* is the rising edge at 20 ns and ready is designed for 65 ns after release
.param release = 15.2n
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
rpd pd_source pd 50

* both mode pins high from 50 ohm, so that the mode register loads and drives its loads
vmode mode_source 0 {vdd}
rgain_lo mode_source gain_lo 50
rlp mode_source lp 50

xseq clk pd gain_lo lp bias_en cas_pre cas_en steer_en lp_en ready vdd 0 distamp_seq

* gate loads as in the amplifier, each device with its drain and source on its own rail
* bias_en drives the bias mirror's inverter, reference and fold switches, pull-up and foot
xbias_invn 0 bias_en 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xinvn
xbias_invp vdd bias_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xinvp
xbias_refsw 0 bias_en 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xrefsw
xbias_foldsw 0 bias_en 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ xfoldsw
xbias_poff vdd bias_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xpoff
xbias_lfoot 0 bias_en 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ xlfoot

* cas_en drives the cascode bias's enable inverter, the nand and the stack switch
xen_enn 0 cas_en 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xenn
xen_enp vdd cas_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xenp
xen_preenn 0 cas_en 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xpreenn
xen_preenp vdd cas_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xpreenp
xen_ensw 0 cas_en 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ xensw

* cas_pre drives the nand and the boost stack's switch
xpre_pren 0 cas_pre 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xpren
xpre_prep vdd cas_pre vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xprep
xpre_presw 0 cas_pre 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ xpresw

* steer_en and lp_en, each on an inverter's gate as the mode switches' drive
xsteer_n 0 steer_en 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer_en inverter
xsteer_p vdd steer_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steer_en inverter
xlp_n 0 lp_en 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lp_en inverter
xlp_p vdd lp_en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lp_en inverter

* ready leaves the IP at its pin, and a kit inverter stands for the gate that receives it
xreceiver ready 0 0 vdd vdd ready_bar sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(clk) v(pd) v(ready)
tran 50p 100n 0 50p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
meas tran pd_fall when v(pd)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1

* rising clock edges at the block's pin from the release up to ready
let high = v(clk) gt half
let points = length(time)
let rising = (high[1,points - 1] - high[0,points - 2]) gt 0.5
let after_release = time[1,points - 1] gt pd_fall
let before_ready = time[1,points - 1] le ready_rise
let ready_edges = floor(mean(rising * after_release * before_ready) * (points - 1) + 0.5)
let ready_ns = (ready_rise - pd_fall) * 1e9
print ready_edges ready_ns
.endc

.end
