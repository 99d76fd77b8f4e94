termination resistance at each code at 27 C

.param code = 0

vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vdd * floor(code / 8)}
btemp reading_temp 0 v=temper

* placed as Rd, the cold end on vdd and 1 mA drawn from the hot end, as the trim search reads it
itest hot 0 1m
xdut hot vdd trim0 trim1 trim2 trim3 vdd 0 termination

* placed as Rg, the cold end at vgb's level and 10 uA drawn through it
vgb vgb 0 0.88
igate gate vgb 10u
xgate gate vgb trim0 trim1 trim2 trim3 vdd 0 termination

.control
let nearest_code = -1
let score = 1e30
let falls = 0
let previous = 1e30
let rg_rd_percent = 0
let rg_rd_corner_percent = 0
let r_corner_code8 = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $step
  reset

  * reset brings back the corner's .temp, so the option follows every reset
  option temp=27
  op
  let temperature = v(reading_temp)
  if abs(temperature - 27) > 1m
    echo "Error: the reading at code $step was taken at $&temperature C, not 27 C, so the run is void"
    quit 1
  end

  let r_code$step = (v(vdd) - v(hot)) / 1m
  let reading = (v(vdd) - v(hot)) / 1m
  let rg = (v(vgb) - v(gate)) / 10u
  print r_code$step
  if abs(100 * (rg - reading) / reading) > abs(rg_rd_percent)
    let rg_rd_percent = 100 * (rg - reading) / reading
  end
  if reading < previous
    let falls = falls + 1
  end
  let previous = reading
  let distance = abs(reading - 47.8)
  if distance < score
    let nearest_code = $step
    let score = distance
  end
end

* each of the sixteen readings lies below the one before, the first below 1e30
let steps_not_falling = 16 - falls
print steps_not_falling nearest_code rg_rd_percent

* every code again at the corner's own temperature, which reset restores
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $step
  reset
  op
  let rd = (v(vdd) - v(hot)) / 1m
  let rg = (v(vgb) - v(gate)) / 10u
  if abs(100 * (rg - rd) / rd) > abs(rg_rd_corner_percent)
    let rg_rd_corner_percent = 100 * (rg - rd) / rd
  end
  if $step = 8
    let r_corner_code8 = rd
  end
end
let corner_temp = v(reading_temp)
print r_corner_code8 rg_rd_corner_percent corner_temp
.endc

.end
