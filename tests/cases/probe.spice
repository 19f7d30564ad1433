* probe: two signal pins for the LEF writer tests
.subckt probe A Y
*.PININFO A:I Y:O
.ends
