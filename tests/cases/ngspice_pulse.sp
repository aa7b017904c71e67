pulse of known frequency for the edge counter
v1 a 0 pulse(0 1.2 0.3n 20p 20p 0.28n 0.8n)
r1 a 0 1k
.control
tran 1p 20n 0 5p
EDGES
.endc
.end
