let h = v(x)/v(vx_ref)
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc$case when tdb=0 fall=1
let fcv = fc$case
meas ac ph$case find tph at=$&fcv
meas ac g$case find tdb at=10

* a failed measure keeps the old entry, so the case is only marked found when both exist
let const.found[$case] = 0
let const.pm[$case] = 180 + ph$case
let const.gain[$case] = g$case
let const.found[$case] = 1 + 0*ph$case + 0*g$case
let fk = fc$case/1e3
echo fc_{$case}_khz = $&fk
