[model.sky130]
vrefp = 0.4
