[write_transistor
w = 0.15
