# A row with an orientation key beside its cells

[[row]]
cells = ["mvh_tap", "u_first", "mvh_tap"]
orientation = "MX"
