broken: an element with a model that is not defined
v1 a 0 dc 1
r1 a b 1k
m1 b a 0 0 missing_model w=1u l=1u
.control
set num_threads=1
op
print v(b)
.endc
.end
