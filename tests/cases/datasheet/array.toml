# corners that spread over two lines
[[spec]]
name    = "gain"
figure  = "ota.gain_db"
min     = 60
corners = ["tt",
           "slow"]
