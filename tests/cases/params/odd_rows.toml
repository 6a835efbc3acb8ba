[write_transistor]
w = 0.15
l = 0.13

[read_transistor]
w = 0.4
l = 4.0

[array]
rows = 15
columns = 16
