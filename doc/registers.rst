Registers
---------

The register block is an APB slave with 32-bit registers at byte addresses. Every access completes in one access
phase (``pready`` is tied high), and an access to an address that is not listed, or a write to a read-only register,
ends with ``pslverr``. The code registers hold what the sequencer trained, and software may overwrite them. The lane
does not see a write at once: the codes are copied to the lane only between bursts, while the gate is closed, and a
new VREF code then holds reads back while the reference settles. A change of one code waits vref_step_wait clk
cycles, and any larger change waits vref_jump_wait.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 10 8 52

   * - Address
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x00
     - train_start
     - 0
     - 0
     - W
     - Writing 1 starts training once bias_ready is set; reads as 0
   * - 0x00
     - auto_train
     - 1
     - 1
     - RW
     - Training starts by itself after reset
   * - 0x00
     - bias_en
     - 2
     - 1
     - RW
     - Bias enable of the lane
   * - 0x00
     - sensor_from_reg
     - 3
     - 0
     - RW
     - 1 takes temperature and supply from SENSOR, 0 from the ports ``temp_c`` and ``vdd_mv``
   * - 0x04
     - train_done
     - 0
     - 0
     - R
     - The last training completed
   * - 0x04
     - train_busy
     - 1
     - 0
     - R
     - Training is running
   * - 0x04
     - train_error
     - 2
     - 0
     - R
     - The last training ended without a result, and the default codes are in place
   * - 0x04
     - bias_ready
     - 3
     - 0
     - R
     - The delay reference has been held for twice its settling time on a running ref_clk. It does not follow
       bias_en: after bias_en is raised, software waits 1 us before a read or training
   * - 0x04
     - retrain_req
     - 4
     - 0
     - R
     - Temperature or supply has moved by RETRAIN's limits since the last training
   * - 0x04
     - closed_channel
     - 5
     - 0
     - R
     - No VREF code opened a window on every bit
   * - 0x04
     - read_timeout
     - 6
     - 0
     - R/W1C
     - A read brought no complete word within 48 clk cycles
   * - 0x04
     - ref_clk_stopped
     - 7
     - 0
     - R/W1C
     - ref_clk stopped for 8 clk cycles or more
   * - 0x04
     - step_flags
     - 13:8
     - 0
     - R
     - A training step timed out or found no result: gate (8), coarse timing (9), VREF search (10), fine timing
       (11), slip (12), last VREF check (13)
   * - 0x08
     - term_en
     - 4:0
     - 0x1F
     - RW
     - Termination legs, 1 = on
   * - 0x08
     - vref_code
     - 13:8
     - 32
     - RW
     - VREF tap
   * - 0x08
     - dqs_code
     - 21:16
     - 32
     - RW
     - DQS delay line code
   * - 0x08
     - gate_delay
     - 27:24
     - 4
     - RW
     - clk cycles from a run's first read to the rise of gate_arm (1 to 15)
   * - 0x0C
     - deskew_code_0 to _3
     - 4:0, 12:8, 20:16, 28:24
     - 16
     - RW
     - Deskew codes of bits 0 to 3
   * - 0x10
     - deskew_code_4 to _7
     - 4:0, 12:8, 20:16, 28:24
     - 16
     - RW
     - Deskew codes of bits 4 to 7
   * - 0x14
     - slip_0 to _7
     - 4b+3:4b
     - 6
     - RW
     - Bit slip of bit b, the stream index of a burst's first bit (0 to 8 frame a whole read)
   * - 0x18
     - sensor_temp
     - 7:0
     - 25
     - RW
     - Junction temperature in C, two's complement, written by the SoC
   * - 0x18
     - sensor_vdd
     - 18:8
     - 1800
     - RW
     - Supply in mV, written by the SoC
   * - 0x1C
     - retrain_temp
     - 7:0
     - 40
     - RW
     - Temperature change in C that raises retrain_req
   * - 0x1C
     - retrain_vdd
     - 18:8
     - 30
     - RW
     - Supply change in mV that raises retrain_req
   * - 0x20
     - trained_temp
     - 7:0
     - 0
     - R
     - Temperature when the last training completed
   * - 0x20
     - trained_vdd
     - 18:8
     - 0
     - R
     - Supply when the last training completed
   * - 0x24
     - train_cycles
     - 15:0
     - 0
     - R
     - clk cycles of the last training, from its start to its end. Training on the byte model takes 9,759 to
       10,629 cycles with the tt, ss and ff parameter files (logic bench and ``tb/tb_train.sv``, 2026-12-21)
   * - 0x28
     - vref_step_wait
     - 7:0
     - 20
     - RW
     - clk cycles that reads wait after a VREF change of one code. One step settles in 99 to 185 ns over the
       corners (``signoff sim signoff/damrx.toml vref`` at tt, ss and ff, 2026-12-20), so the reset value is
       200 ns
   * - 0x28
     - vref_jump_wait
     - 15:8
     - 190
     - RW
     - clk cycles that reads wait after a VREF change of two codes or more. A full-scale step settles in up to
       1.81 us at ss in the same runs, so the reset value is 1.9 us
