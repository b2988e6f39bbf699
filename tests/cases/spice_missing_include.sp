missing include
.include spice_no_such_file.sp
r1 a 0 1k
i1 0 a 1m
.control
op
let va = v(a)
print va
.endc
.end
