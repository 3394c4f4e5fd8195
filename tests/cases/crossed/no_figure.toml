[[spec]]
name = "ota_gain"
min  = 60
