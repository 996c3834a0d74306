[model]
levels = 16
