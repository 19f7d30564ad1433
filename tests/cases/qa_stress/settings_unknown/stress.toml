# Stress bench settings with a key the bench does not know
rated = ["sg13_hv_nmos", "sg13_hv_pmos"]
driver = "mvh_inv_x1"
ramp_ps = 30
window_ns = 20
max_step_ps = 2
limit_v = 3.6
