let isink = -i(vout)
let didv = abs(deriv(isink))
let zmin = 1/vecmax(didv)/1e9
echo min_gohm = $&zmin
