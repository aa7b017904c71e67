deck with an unknown device model
v1 a 0 1
x1 a 0 no_such_subcircuit
.control
op
print v(a)
.endc
.end
