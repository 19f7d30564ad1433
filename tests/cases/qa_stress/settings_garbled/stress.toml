# Stress bench settings with a ramp that is no number
rated = ["sg13_hv_nmos", "sg13_hv_pmos"]
driver = "mvh_inv_x1"
ramp_ps = "thirty"
window_ns = 20
max_step_ps = 2
