# Routing tracks

# Metal1 and Metal2 follow the row template, which rows.tcl carries.
make_tracks Metal1 -x_offset $metal2_offset -x_pitch $metal2_pitch -y_offset $metal1_offset -y_pitch $metal1_pitch
make_tracks Metal2 -x_offset $metal2_offset -x_pitch $metal2_pitch -y_offset $metal1_offset -y_pitch $metal1_pitch

# Take the upper layers from the technology LEF
make_tracks Metal3
make_tracks Metal4
make_tracks Metal5
