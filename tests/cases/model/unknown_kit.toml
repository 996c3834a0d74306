[model.sky130]
vref = 1.3
