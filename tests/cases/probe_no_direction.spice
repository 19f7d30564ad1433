* probe with a port that PININFO leaves out
.subckt probe A Y
*.PININFO A:I
.ends
