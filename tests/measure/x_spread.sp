spread of x over several operating points

*@ low_first x_spread_mv 2.5 1e-9
*@ high_last x_spread_mv 3.25 1e-9
*@ missing x_spread_mv fails

r1 a 0 1k
v1 a 0 1

.control
setplot const
let xmin = 0
let xmax = 0
let x_tries = 0
let x_found = 0
op

echo "case low_first"
let const.xmin = 1e9
let const.xmax = -1e9
let const.x_tries = 0
let const.x_found = 0
foreach value 501.5 503 502.2 504 503.9
  let x_mv = $value
.include $ROOT/tb/measure/x_track.sp
end
.include $ROOT/tb/measure/x_spread.sp

echo "case high_last"
let const.xmin = 1e9
let const.xmax = -1e9
let const.x_tries = 0
let const.x_found = 0
foreach value 503 502.75 502.9 503.8 506
  let x_mv = $value
.include $ROOT/tb/measure/x_track.sp
end
.include $ROOT/tb/measure/x_spread.sp

* the last point is lost, the rest still give a spread
echo "case missing"
let const.xmin = 1e9
let const.xmax = -1e9
let const.x_tries = 0
let const.x_found = 0
foreach value 501.5 503 502.2 504
  let x_mv = $value
.include $ROOT/tb/measure/x_track.sp
end
unlet x_mv
.include $ROOT/tb/measure/x_track.sp
.include $ROOT/tb/measure/x_spread.sp
.endc
.end
