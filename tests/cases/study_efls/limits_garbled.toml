# Locked limits whose static_efls row gives its limit as text
[[spec]]
name = "rated_hv"
max = 3.6

[[spec]]
name = "static_efls"
max = "1 nA"

[[spec]]
name = "input_kick_efls"
max = 0.25
