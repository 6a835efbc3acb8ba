[write_transistor]
w = 0.15
l = 0.13

[read_transistor]
w = 0.4
l = 0.5

[array]
rows = 16
columns = 16
