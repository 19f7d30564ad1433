# A rows file without a [[row]] table

[row]
cells = ["mvh_tap", "u_first", "mvh_tap"]
