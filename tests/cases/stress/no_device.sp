* sources and a resistor, no lv device
va a 0 1.2
r1 a 0 1k

.control
tran 0.1n 1n
write hold.raw
.endc
.end
