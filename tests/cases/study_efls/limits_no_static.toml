# Locked limits with the static_efls row left out
[[spec]]
name = "rated_hv"
max = 3.6

[[spec]]
name = "input_kick_efls"
max = 0.25
