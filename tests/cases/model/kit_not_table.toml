[model]
sky130 = 1.6e-12
