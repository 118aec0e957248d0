* the voltage run (plot $vrun) gives tv and the current run (the current plot) gives ti.
* Middlebrook's double-injection formula combines them and holds for any impedance on
* either side of the break
unlet fc ph g
let tv = -{$vrun}.v(x)/{$vrun}.v(xs)
let ti = -(1 + i(vinj))/i(vinj)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fc when tdb=0 fall=1
meas ac ph find tph at=$&fc
meas ac g find tdb at=10

* the current run must carry no voltage injection, which catches a missing second run
let injected = vecmax(abs(v(xs) - v(x)))/vecmax(abs({$vrun}.v(xs) - {$vrun}.v(x)))

* a failed measure keeps the old entry, so the case is only marked found when both exist.
* gain is kept for the first cases only, as many as the bench sized it for
let const.found[$case] = 0
let const.pm[$case] = 180 + ph
if $case lt length(const.gain)
  let const.gain[$case] = g
end
let const.found[$case] = (1 + 0*ph + 0*g)*(injected lt 1e-6)
let fc_khz = fc/1e3/const.found[$case]
let pm_case = const.pm[$case]/const.found[$case]
echo fc_{$label}_khz = $&fc_khz
echo pm_{$label}_deg = $&pm_case
