# flow/constraint.sdc: the NCL array is self-timed, so no clock is created; only the ports'
# environment, so the resizer sees real slews and loads.
# Driver and load: the platform's ABC_DRIVER_CELL (sky130_fd_sc_hd__buf_1) and 5 fF (ABC_LOAD_IN_FF).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
