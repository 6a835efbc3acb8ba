[write_transistor]
w = 0.15
l = 0.13

[array]
rows = 16
columns = 16
