[write_transistor]
w = 0.15
l = 0.13
fingers = 1

[tile]
height = 3.6

[array]
rows = 16
columns = 16
