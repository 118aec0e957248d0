let n = 1
repeat 22
  unlet t_end t_read raw
  meas tran t_end when v(l_s_rst)=0.9 rise=$&n from=2.5u
  let t_read = t_end + 200n
  meas tran raw find word at=$&t_read
  let index = n - 1
  echo "count_$&index = $&raw"
  let n = n + 1
end
