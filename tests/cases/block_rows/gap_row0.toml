# Row 0 is one site shorter than row 1

[[row]]
cells = ["mvh_tap", "u_first", "u_second", "mvh_tap"]

[[row]]
cells = ["mvh_tap", "u_third", "u_fourth", "u_spacer", "mvh_tap"]
