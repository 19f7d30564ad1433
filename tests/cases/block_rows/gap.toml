# Row 1 is one site shorter than row 0

[[row]]
cells = ["mvh_tap", "u_first", "u_second", "u_spacer", "mvh_tap"]

[[row]]
cells = ["mvh_tap", "u_third", "u_fourth", "mvh_tap"]
