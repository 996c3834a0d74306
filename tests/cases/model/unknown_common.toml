[model]
clock_rate = 10e6
