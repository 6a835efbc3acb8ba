[write_transistor]
w = "0.15u"
l = 0.13

[read_transistor]
w = 0.4
l = 4.0

[array]
rows = 16
columns = 16
