Lane held busy after the gate had dropped
=========================================

Training on the byte model at tt took 12,412 word clocks, 25 clk cycles a sweep point (``tb/tb_train.sv``, skews
spread from -100 to +100 ps). A cycle-by-cycle trace showed every new code waiting eight cycles after the gate had
dropped before it reached the lane. The controller took the lane as busy until its 16-stage record of run activity
was empty, although only the stages up to the gate delay can still raise the arm. The lane now counts as idle once
those stages are empty and the arm is low, and the same case trained in 9,036 word clocks.
