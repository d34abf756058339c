* one RC section with a time constant of 1 ns
.subckt rc a b
r1 a b 1k
c1 b 0 1p
.ends
