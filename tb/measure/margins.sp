* a case not found divides by zero and leaves the worst undefined
let pm_min = vecmin(const.pm)/vecmin(const.found)
echo pm_deg = $&pm_min
let gain_min = vecmin(const.gain)/vecmin(const.found)
echo gain_db = $&gain_min
