compose codes values 1 12 13 22 23 39 40 69 70 120 121 128 190 191 254 255
let s = 0
let worst = 0
repeat 16
  unlet t_from t_to ilevel level error larger
  let t_from = 1.02m + s*22u + 13u
  let t_to = 1.02m + s*22u + 19u

  * meas returns zero for a window past the end of the run, so skip it and leave the level undefined
  if t_to <= vecmax(time)
    meas tran ilevel avg i(vdc) from=$&t_from to=$&t_to
  end
  let code = codes[s]
  let level = -ilevel/lsb
  let error = level - code
  let code_int = code
  echo "level_$&code_int = $&level"

  * replace rather than update, so a failed level leaves the worst undefined
  let larger = max(worst, abs(error))
  unlet worst
  let worst = larger
  let s = s + 1
end
echo "level_err_lsb = $&worst"
