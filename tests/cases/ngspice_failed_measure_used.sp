deck that uses a measure that failed
v1 a 0 pulse(0 1 1n 100p 100p 1n 2n)
r1 a 0 1k
.control
tran 10p 5n
meas tran never when v(a)=2 rise=1
let later = never + 1n
print later
.endc
.end
