* a current source into a capacitor: no DC solution
I1 0 n1 1
C1 n1 0 1n
.control
set num_threads=1
optran 1 10 10 0 0 0
op
print v(n1)
.endc
.end
