* a schematic where a tech file is expected
.subckt not_toml A VSS
.ends
