[model]
chop_exponential = "always"
