# test input: two rows, the second holds the window that is read
[[spec]]
name   = "density"
figure = "loop.density"
min    = 0.60
max    = 0.90

[[spec]]
name    = "density_mismatch"
figure  = "loop.density"
min     = 0.70   # low edge
max     = 0.80
samples = 10
