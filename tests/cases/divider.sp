divider: two resistors, a figure printed by name
v1 a 0 dc 1
r1 a b 3k
r2 b 0 1k
.control
set num_threads=1
op
let ratio = v(b) / v(a)
print ratio
.endc
.end
