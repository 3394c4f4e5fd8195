[[spec]]
name    = "density_mismatch"
min     = 0.70
max     = 0.80
samples = ten
