decoupling capacitance at 1 MHz

.include ip/decoupling.spice

* each array driven from 50 ohm at its operating level, the other held at its own
vvgb_source vgb_emf 0 dc 0.86 ac 1
rvgb_source vgb_emf vgb_drive 50
vvgb_sense vgb_drive vgb 0
vvcas_hold vcas 0 1.2
xvgb vgb vcas 0 decoupling

vvcas_source vcas_emf 0 dc 1.2 ac 1
rvcas_source vcas_emf vcas_drive 50
vvcas_sense vcas_drive vcas_only 0
vvgb_hold vgb_only 0 0.86
xvcas vgb_only vcas_only 0 decoupling

.control
op
ac lin 1 1meg 1meg
let cvgb_pf = imag(i(vvgb_sense) / v(vgb)) / (2 * pi * 1meg) * 1e12
let cvcas_pf = imag(i(vvcas_sense) / v(vcas_only)) / (2 * pi * 1meg) * 1e12
print cvgb_pf cvcas_pf
.endc

.end
