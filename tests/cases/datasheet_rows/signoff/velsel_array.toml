[[bench]]
name = "array"
deck = "benches/array_ron.sp"

[[bench]]
name = "rules"
command = "python3 layout/rules.py build/gds/velsel_array.gds"
cell = "velsel_array"
no_corners = "it measures the drawn geometry"

[[spec]]
name = "array_ron_max"
figure = "array.ron_max_ohm"
max = 150
unit = "Ohm"
about = "On-resistance of each channel of the drawn array"

[[spec]]
name = "latchup_tie_distance"
figure = "rules.tie_distance_um"
max = 20
unit = "um"
corners = ["tt"]
reason = "the drawn geometry is the same at every corner"
about = "Largest distance from N+ active outside NWell to a substrate tie (LU.b)"

[[spec]]
name = "array_area"
figure = "velsel_array.area_um2"
stretch = true
unit = "um2"
about = "Area of the array with its drivers"
