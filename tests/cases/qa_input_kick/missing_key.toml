# Input kick settings without a window
ramp_ps = 30
max_step_ps = 20

[cell.mvh_lsefls_x1]
figure = "efls_ratio"
