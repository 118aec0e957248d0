* a case not found divides by zero and leaves its figures undefined
let pm_bleed = const.pm[0]/const.found[0]
let pm_mid = const.pm[1]/const.found[1]
let pm_all = const.pm[2]/const.found[2]
echo pm_bleed_deg = $&pm_bleed
echo pm_mid_deg = $&pm_mid
echo pm_all_deg = $&pm_all
let pm_min = vecmin(const.pm)/vecmin(const.found)
echo pm_deg = $&pm_min
let gain_min = vecmin(const.gain)/vecmin(const.found)
echo gain_db = $&gain_min
