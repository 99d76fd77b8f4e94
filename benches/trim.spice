* termination trim, searched from the pins at 27 C
.param trim_code = 8
.param trim_reading = 1
.param trim_force = -1

vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3 0 {vdd * floor(trim_code / 8)}

* probe drawn from out, so that the drain line sits below vdd where the models hold at ff
itrim_probe out 0 {1m * trim_reading}
btrim_temp trim_temp 0 v=temper

* code held by hand with --at trim_force=N, readings still taken
vtrim_force trim_forced 0 {trim_force}

.control
set trim_best = -1
set trim_score = 1e30
set trim_rd = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trim_code = $code
  reset

  * reset brings back the corner's .temp, so the option follows every reset
  option temp=27
  op
  let reading_temp = v(trim_temp)
  if abs(reading_temp - 27) > 1m
    echo "Error: the trim reading was taken at $&reading_temp C, not 27 C, so the run is void"
    quit 1
  end

  * Rd less the drain line's designed 13.33 ohm. the target lies below 50 ohm, because the group
  * delay over the corners, with the code held from 27 C, is least with the terminations read near 47.8 ohm
  let reading_rd = (v(vdd) - v(out)) / 1m - 13.33
  let score = abs(reading_rd - 47.8)
  if v(trim_forced) >= 0
    let score = abs(v(trim_forced) - $code)
  end
  echo "trim reading at 27 C: code $code, Rd $&reading_rd ohm"
  if score < $trim_score
    set trim_best = $code
    set trim_score = "$&score"
    set trim_rd = "$&reading_rd"
  end
end

if $trim_best < 0
  echo "Error: the trim search found no finite Rd reading, so the run is void"
  quit 1
end

* probe and choke returned, corner temperature restored
alterparam trim_code = $trim_best
alterparam trim_reading = 0
reset
let trim_code = $trim_best
let rd_ohm = $trim_rd
print trim_code rd_ohm
.endc
