a deck whose analysis names a missing source
v1 a 0 1.5
r1 a 0 1k
.control
dc vnone 0 1 0.1
let result_a = v(a)
print result_a
.endc
.end
