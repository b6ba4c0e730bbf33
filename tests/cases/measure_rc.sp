* Resistor-capacitor step for the raw file reader
.subckt divider top bottom
r1 top mid 500
r2 mid bottom 500
.ends

v1 in 0 pwl(0 0 1n 0 1.001n 1)
x1 in out divider
c1 out 0 1p

.control
set num_threads=1
tran 5p 8n
write waves.raw
set filetype=ascii
write ascii.raw
.endc
.end
