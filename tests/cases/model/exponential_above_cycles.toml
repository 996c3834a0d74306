[model]
exponential_cycles = 300
