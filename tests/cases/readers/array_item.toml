[[spec]]
name    = "gain"
corners = ["tt", slow]
