missing_vector: the control block asks for a node that does not exist
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
op
print v(nowhere)
.endc
.end
