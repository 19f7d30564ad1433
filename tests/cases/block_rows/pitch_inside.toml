# Tap centres 29.76 um apart, one site inside the pitch

[[row]]
cells = ["mvh_tap", "u_0", "u_1", "u_2", "u_3", "u_4", "u_5", "u_6", "u_7", "u_8", "u_9", "u_10", "u_11", "u_12", "u_13", "u_14", "u_15", "u_16", "u_17", "u_18", "u_19", "mvh_tap", "u_spacer", "mvh_tap"]
