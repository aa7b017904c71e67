deck that prints a value that is not a number
v1 a 0 1
r1 a 0 1k
.control
op
echo "ratio = garbled"
.endc
.end
