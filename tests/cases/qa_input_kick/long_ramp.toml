# Input kick settings whose ramp outlasts the window
ramp_ps = 30000
window_ns = 20
max_step_ps = 20

[cell.mvh_lsefls_x1]
figure = "efls_ratio"
