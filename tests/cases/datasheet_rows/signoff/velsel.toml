include = "signoff/velsel.rows.toml"

[[bench]]
name = "ron"
deck = "benches/ron.sp"

[[bench]]
name = "bbm"
command = "python3 benches/bbm.py"
cell = ["velsel_array"]

[[bench]]
name = "bbmcell"
deck = "benches/bbmcell.sp"

[[bench]]
name = "leak"
deck = "benches/leak.sp"

[[spec]]
name = "bbm_close_window"
figure = "bbmcell.t_close_ns"
min = 30
max = 60
unit = "ns"
about = "Closing delay of one delay cell"
