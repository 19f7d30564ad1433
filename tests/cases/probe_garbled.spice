* probe with a PININFO item that is not NAME:I, NAME:O or NAME:B
.subckt probe A Y
*.PININFO A:I Y:X
.ends
