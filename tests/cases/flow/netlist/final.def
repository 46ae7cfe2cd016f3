VERSION 5.8 ;
DESIGN sokvar_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 5 ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 2300 2720 ) N ;
    - FILLER_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 3680 2720 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 4140 2720 ) N ;
    - _0_ sky130_fd_sc_hd__inv_1 + PLACED ( 4600 2720 ) N ;
    - _1_ sky130_fd_sc_hd__and4b_1 + PLACED ( 6440 2720 ) N ;
END COMPONENTS
END DESIGN
