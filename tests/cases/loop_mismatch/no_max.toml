[[spec]]
name   = "density_mismatch"
figure = "loop.density"
min    = 0.70
