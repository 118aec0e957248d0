let isink = -i(vout)
let didv = deriv(isink)

* a slope at or below zero anywhere in the sweep leaves min_gohm without a number
let rising = vecmin(didv) gt 0
let zmin = 1/vecmax(didv)/1e9/rising
echo min_gohm = $&zmin
