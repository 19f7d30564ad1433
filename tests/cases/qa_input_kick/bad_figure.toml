# Input kick settings whose figure name holds a space
ramp_ps = 30
window_ns = 20
max_step_ps = 20

[cell.mvh_lsefls_x1]
figure = "efls ratio"
