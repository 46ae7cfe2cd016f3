* ----------------------------------------------------------------------------
* Mux and trim pins held low by kit buffers on vdd, code 0
* ----------------------------------------------------------------------------
* The buffers follow vdd from the first moment of a supply ramp, as a SoC's
* drivers do. Each bench drives pd through a buffer of its own.
Xben  0 0 0 vdd vdd tmux_en   sky130_fd_sc_hd__buf_2
Xbs1  0 0 0 vdd vdd tmux_sel1 sky130_fd_sc_hd__buf_2
Xbs0  0 0 0 vdd vdd tmux_sel0 sky130_fd_sc_hd__buf_2
Xbt4  0 0 0 vdd vdd trim4     sky130_fd_sc_hd__buf_2
Xbt3  0 0 0 vdd vdd trim3     sky130_fd_sc_hd__buf_2
Xbt2  0 0 0 vdd vdd trim2     sky130_fd_sc_hd__buf_2
Xbt1  0 0 0 vdd vdd trim1     sky130_fd_sc_hd__buf_2
Xbt0  0 0 0 vdd vdd trim0     sky130_fd_sc_hd__buf_2
