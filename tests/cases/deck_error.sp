* deck with an unknown subcircuit
V1 A 0 1
R1 A 0 1k
X1 A 0 nosuch
.control
op
print v(a)
.endc
.end
