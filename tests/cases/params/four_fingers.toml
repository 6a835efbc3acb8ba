[write_transistor]
w = 2.0
l = 0.13
fingers = 4

[read_transistor]
w = 0.3
l = 0.3

[tile]
height = 3.6

[array]
rows = 16
columns = 16
