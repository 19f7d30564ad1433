# A pitch key beside the rows

pitch = 30.0

[[row]]
cells = ["mvh_tap", "u_first", "mvh_tap"]
