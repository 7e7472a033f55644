* tos_cel2i_1 -- inverting C-element with keeper (BISER's C block, drive 1)
* Y = !A when A == B; Y holds while A != B.
* X devices, full kit model names, d g s b. Widths and lengths in um (the models set scale=1u).
.subckt tos_cel2i_1 A B VGND VNB VPB VPWR Y
* C-element stacks: X is the C-element node (inverting)
XMPA pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB X B pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNB X B na VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNA na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* keeper: forward inverter X -> XB, weak long-L feedback inverter XB -> X
XMPK1 XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMNK1 XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPK2 X XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5
XMNK2 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
* output inverter XB -> Y (Y = X)
XMPO Y XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNO Y XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends tos_cel2i_1
