op without a solution: the source pushes node a away from 0.5 V on either side
b1 0 a i = v(a) > 0.5 ? -1 : 1
r1 a 0 1k
.control
op
let va = v(a)
print va
.endc
.end
