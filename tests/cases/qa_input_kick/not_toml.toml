# Input kick settings that are not TOML
ramp_ps = 30
window_ns = 20 ns
max_step_ps = 20
