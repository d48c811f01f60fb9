[[spec]]
name = "ron_max"
figure = "ron.ron_max_ohm"
max = 150
unit = "Ohm"
about = "On-resistance, 0.2 to 3.1 V"

[[spec]]
name = "bbm_gap"
figure = "bbm.gap_ns"
min = 20
unit = "ns"
about = "Break-before-make gap"

[[spec]]
name = "bbm_gap_mismatch"
figure = "bbm.gap_ns"
min = 20
unit = "ns"
samples = 2
about = "Break-before-make gap with mismatch, typical corner"

[[spec]]
name = "model_agree"
figure = "model.thd_agree_db"
max = 3
unit = "dB"
about = "Model THD against the transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "logic simulation has no process corner"
about = "Self-checking logic bench failures"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow script times its own corners"
about = "Worst setup slack | slow and fast corners"

[[spec]]
name = "leak_hot"
figure = "leak.leak_na"
max = 5
unit = "nA"
stretch = true
at = {temp = 125}
about = "Output-bus leakage at 125 C"
