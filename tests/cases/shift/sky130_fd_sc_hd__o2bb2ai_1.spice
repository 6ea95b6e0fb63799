* shift step case: X7 is a finger of X6 drawn with its diffusions swapped
.subckt sky130_fd_sc_hd__o2bb2ai_1 A1_N A2_N B1 B2 VGND VNB VPB VPWR Y
X0 VPWR A2_N a_112_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND B2 a_394_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 VPWR B1 a_478_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 a_478_297 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
