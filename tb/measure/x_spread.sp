unlet spread
let spread = (const.xmax - const.xmin)/(const.x_found eq const.x_tries)
echo x_spread_mv = $&spread
