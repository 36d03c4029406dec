* fluxtally front end with forced decisions

* The core with its decision taken from the dec pin. The comparator still loads the integrator
* output, and its own decision ends on comparator_dec.
.subckt ft_frontend avdd avss vin vref vcm ibias pd_n first clk dec
xcore avdd avss vin vref vcm ibias pd_n first clk cmp comparator_dec dec ft_core
.ends ft_frontend

* Controller stand-in: pd_n, first and the forced decision from the testbench through the
* same standard-cell buffers that the controller drives the core with.
.subckt ft_frontend_drive dvdd pd_n first dec pd_pwl first_pwl dec_pwl
rpd pd_pwl pd_drive 200
xpd pd_drive 0 0 dvdd dvdd pd_n sky130_fd_sc_hd__buf_2
rfirst first_pwl first_drive 200
xfirst first_drive 0 0 dvdd dvdd first sky130_fd_sc_hd__buf_2
rdec dec_pwl dec_drive 200
xdec dec_drive 0 0 dvdd dvdd dec sky130_fd_sc_hd__buf_2
.ends ft_frontend_drive
