# Tap centres 36.00 um apart, at the pitch

[[row]]
cells = ["mvh_tap", "u_0", "u_1", "u_2", "u_3", "u_4", "u_5", "u_6", "u_7", "u_8", "u_9", "u_10", "u_11", "u_12", "u_13", "u_14", "u_15", "u_16", "u_17", "u_18", "u_19", "u_20", "u_21", "u_22", "u_23", "u_spacer", "mvh_tap", "u_spacer_2", "mvh_tap"]
