decoupling capacitance at 1 MHz

.include ip/decoupling.spice

* each array driven from 50 ohm at its operating level, the others held at their own
vvgb_source vgb_emf 0 dc 0.86 ac 1
rvgb_source vgb_emf vgb_drive 50
vvgb_sense vgb_drive vgb 0
vvcas_hold vcas 0 1.2
vvsteer_hold vsteer 0 1.2
xvgb vgb vcas vsteer 0 decoupling

vvcas_source vcas_emf 0 dc 1.2 ac 1
rvcas_source vcas_emf vcas_drive 50
vvcas_sense vcas_drive vcas_only 0
vvgb_hold vgb_only 0 0.86
vvsteer_hold_vcas vsteer_vcas 0 1.2
xvcas vgb_only vcas_only vsteer_vcas 0 decoupling

vvsteer_source vsteer_emf 0 dc 1.2 ac 1
rvsteer_source vsteer_emf vsteer_drive 50
vvsteer_sense vsteer_drive vsteer_only 0
vvgb_hold_vsteer vgb_vsteer 0 0.86
vvcas_hold_vsteer vcas_vsteer 0 1.2
xvsteer vgb_vsteer vcas_vsteer vsteer_only 0 decoupling

.control
op
ac lin 1 1meg 1meg
let cvgb_pf = imag(i(vvgb_sense) / v(vgb)) / (2 * pi * 1meg) * 1e12
let cvcas_pf = imag(i(vvcas_sense) / v(vcas_only)) / (2 * pi * 1meg) * 1e12
let cvsteer_pf = imag(i(vvsteer_sense) / v(vsteer_only)) / (2 * pi * 1meg) * 1e12
print cvgb_pf cvcas_pf cvsteer_pf
.endc

.end
