# Stress bench settings without a driver
rated = ["sg13_hv_nmos", "sg13_hv_pmos"]
ramp_ps = 30
window_ns = 20
max_step_ps = 2
