* bits in four groups, so a missing bit leaves the word undefined
unlet half word_low word_mid word_high word
let half = 0.5*v(vdd)
let word_low = (v(l_rd0) gt half) + 2*(v(l_rd1) gt half) + 4*(v(l_rd2) gt half) + 8*(v(l_rd3) gt half)
let word_mid = 16*(v(l_rd4) gt half) + 32*(v(l_rd5) gt half) + 64*(v(l_rd6) gt half) + 128*(v(l_rd7) gt half)
let word_high = 256*(v(l_rd8) gt half) + 512*(v(l_rd9) gt half) + 1024*(v(l_rd10) gt half) + 2048*(v(l_rd11) gt half)
let word = word_low + word_mid + word_high + 4096*(v(l_rd12) gt half) - 8192*(v(l_rd13) gt half)
