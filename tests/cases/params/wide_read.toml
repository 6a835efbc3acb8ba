[write_transistor]
w = 0.15
l = 0.13
fingers = 1

[read_transistor]
w = 0.7
l = 0.3

[tile]
height = 3.6

[array]
rows = 16
columns = 16
