[model
cycles = 256
