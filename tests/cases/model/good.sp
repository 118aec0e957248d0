a deck that prints one result
v1 a 0 1.5
r1 a 0 1k
.control
op
let result_a = v(a)
print result_a
.endc
.end
