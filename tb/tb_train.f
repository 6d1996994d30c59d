# Sources of the training bench in compile order; the byte model is added by whoever runs it
rtl/rx_pkg.sv
rtl/prbs7_gen.sv
rtl/prbs7_check.sv
rtl/rx_divide.sv
rtl/rx_centre.sv
rtl/rx_read_fifo.sv
rtl/rx_ref_timer.sv
rtl/rx_regs.sv
rtl/rx_train.sv
rtl/rx_ctrl.sv
tb/dram_model.sv
tb/tb_train.sv
