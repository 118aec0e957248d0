* slot 0 holds the bleed alone and slot s element dc_elements[s-1] with it; each current is
* averaged over the last 3 us of its slot, and an element's is net of the bleed
let dc_count = length(dc_elements)
let dc_net = vector(dc_count)
let dc_found = 0
unlet i_bleed_a dc_bleed_na
let dc_end = vecmax(time)
let t_from = t_dc + dc_slot - 4u
let t_to = t_dc + dc_slot - 1u
meas tran i_bleed_a avg i(vout) from=$&t_from to=$&t_to
let dc_bleed_na = -i_bleed_a*1e9/(dc_end ge t_to)
echo "dc_bleed_na = $&dc_bleed_na"

let s = 0
repeat $&dc_count
  unlet i_slot_a value
  let t_from = t_dc + (s + 2)*dc_slot - 4u
  let t_to = t_dc + (s + 2)*dc_slot - 1u
  meas tran i_slot_a avg i(vout) from=$&t_from to=$&t_to
  let value = (-i_slot_a*1e9 - dc_bleed_na)/(dc_end ge t_to)
  let dc_net[s] = value
  let dc_found = dc_found + 1 + 0*value
  let k = dc_elements[s]
  echo "dc_na_$&k = $&value"
  let s = s + 1
end
