.include ip/gain_cell.spice
.include ip/bias_mirror.spice

.subckt distamp_core g1 g2 g3 g4 d1 d2 d3 d4 vcas vsteer vgb iref icas bias_en lp_en lp vdd vss

* gain cells
xcell1 g1 d1 vcas vsteer vdd vss gain_cell
xcell2 g2 d2 vcas vsteer vdd vss gain_cell
xcell3 g3 d3 vcas vsteer vdd vss gain_cell
xcell4 g4 d4 vcas vsteer vdd vss gain_cell

* bias
xbias iref bias_en lp_en lp vgb icas vdd vss bias_mirror

.ends
