* Pin orders of a few sky130_fd_sc_hd cells, with stand-in devices
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
M0 Y A VGND VNB nmos_stand_in
M1 Y A VPWR VPB pmos_stand_in
.ends

.subckt sky130_fd_sc_hd__and4b_1 A_N B C
+ D VGND VNB VPB VPWR X
M0 X A_N VGND VNB nmos_stand_in
.ends

.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
M0 VGND VPWR VGND VNB nmos_stand_in
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends

.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
* no devices
.ends
