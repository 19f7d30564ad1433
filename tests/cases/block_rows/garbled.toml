# A row that never closes its list

[[row]]
cells = ["mvh_tap", "u_first", "mvh_tap"
