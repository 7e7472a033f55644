* tos_maj3_1 -- three-input majority, X = AB + AC + BC (mirror stage + output inverter, drive 1)
.subckt tos_maj3_1 A B C VGND VNB VPB VPWR X
* mirror majority stage: XN = !maj(A,B,C)
XMN1 XN A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 XN C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 XN A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 XN C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
XMNO X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO X XN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends tos_maj3_1
