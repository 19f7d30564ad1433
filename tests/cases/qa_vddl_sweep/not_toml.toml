# VDDL sweep settings that are not TOML
lowest_vddl_v = 0.5
steps = [8
