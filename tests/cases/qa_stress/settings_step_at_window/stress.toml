# Stress bench settings whose longest step is as long as the window
rated = ["sg13_hv_nmos", "sg13_hv_pmos"]
driver = "mvh_inv_x1"
ramp_ps = 30
window_ns = 20
max_step_ps = 20000
