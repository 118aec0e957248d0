* an update that fails keeps the old extremes, so the spread is only valid when every point was found
let const.x_tries = const.x_tries + 1
let const.xmin = min(const.xmin, x_mv)
let const.xmax = max(const.xmax, x_mv)
let const.x_found = const.x_found + 1 + 0*x_mv
