[model]
ota_gain_db = true
