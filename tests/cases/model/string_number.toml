[model.sky130]
cs = "1.6p"
